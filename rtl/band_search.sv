// Band search for tamedtank: picks the band code while the synthesizer holds vtune at 0.9 V. A start with cal
// high counts fdiv on every code over 32 us windows and stores each code's reach as two band edges, so that a
// later start with cal low picks the code from them in a few clk cycles. With nothing stored, a start counts
// 2 us windows instead and walks from code 01 towards the better neighbour while the score improves.

module band_search #(
    parameter int DELAY = 40,
    parameter int WINDOW = 64,
    parameter int CAL_WINDOW = 1024,
    parameter int SETTLE = 4,
    parameter int DRAIN_TIMEOUT = 16,
    parameter int GAP_LIMIT = 10,
    parameter int OUTSIDE_SHIFT = 8,
    parameter int COUNT_WIDTH = 13,
    parameter int TARGET_WIDTH = 15
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    start,
    input  logic                    cal,
    input  logic                    pd,
    input  logic                    fdiv,
    input  logic [TARGET_WIDTH-1:0] target,
    output logic [1:0]              band,
    output logic                    hold,
    output logic                    done,
    output logic                    err
);

    // The target is the count of one calibration window; a wake window's count is scaled up to it by a
    // shift, so CAL_WINDOW must be WINDOW times a power of two.
    localparam int WAKE_SHIFT = $clog2(CAL_WINDOW / WINDOW);
    localparam int RATIO_WIDTH = 16;
    localparam int RATIO_FRAC = 14;
    localparam int PRODUCT_WIDTH = COUNT_WIDTH + WAKE_SHIFT + RATIO_WIDTH;
    // Band edges in target units; a stored edge comes from a calibration count and needs one bit more
    localparam int EDGE_WIDTH = PRODUCT_WIDTH - RATIO_FRAC;
    localparam int STORE_WIDTH = COUNT_WIDTH + 1;
    localparam int MARGIN_WIDTH = EDGE_WIDTH + 2;
    localparam int TIMER_WIDTH = $clog2(CAL_WINDOW + 1);
    localparam int GAP_WIDTH = $clog2(GAP_LIMIT + 1);

    localparam logic [1:0] FIRST_CODE = 2'b01;

    // Reach ratios f(1.6 V) / f(0.9 V) and f(0.2 V) / f(0.9 V) of each code, Q2.14, generated from the
    // transistor frequencies of the five corners; the tune bench reads the same file.
    `include "reach_ratios.svh"

    function automatic logic [RATIO_WIDTH-1:0] ratio_low(input logic [1:0] code);
        case (code)
            2'd0: ratio_low = RATIO_LOW_0;
            2'd1: ratio_low = RATIO_LOW_1;
            2'd2: ratio_low = RATIO_LOW_2;
            default: ratio_low = RATIO_LOW_3;
        endcase
    endfunction

    function automatic logic [RATIO_WIDTH-1:0] ratio_high(input logic [1:0] code);
        case (code)
            2'd0: ratio_high = RATIO_HIGH_0;
            2'd1: ratio_high = RATIO_HIGH_1;
            2'd2: ratio_high = RATIO_HIGH_2;
            default: ratio_high = RATIO_HIGH_3;
        endcase
    endfunction

    // Reset release, clk domain; this reset clears the stored edges
    logic reset_meta, reset_clk_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_clk_n, reset_meta} <= 2'b00;
        else        {reset_clk_n, reset_meta} <= {reset_meta, 1'b1};

    // pd release, clk domain
    // hold, done and err are gated by awake_n, so they fall with pd even when clk is still.
    logic awake_meta, awake_n;
    logic active_n;
    assign active_n = rst_n & ~pd;
    always_ff @(posedge clk or negedge active_n)
        if (!active_n) {awake_n, awake_meta} <= 2'b00;
        else           {awake_n, awake_meta} <= {awake_meta, 1'b1};

    // Reset release, fdiv domain
    // Assertion stays asynchronous so the counter is cleared even when fdiv is flat.
    logic reset_fdiv_meta, reset_fdiv_n;
    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) {reset_fdiv_n, reset_fdiv_meta} <= 2'b00;
        else        {reset_fdiv_n, reset_fdiv_meta} <= {reset_fdiv_meta, 1'b1};

    // A flag that turns over every clk cycle, so the fdiv side can see clk stop
    logic clk_toggle;
    always_ff @(posedge clk or negedge reset_clk_n)
        if (!reset_clk_n) clk_toggle <= 1'b0;
        else              clk_toggle <= ~clk_toggle;

    // Window enable into fdiv, counter, and the overrun flag
    // overrun rises when GAP_LIMIT fdiv cycles pass without a clk cycle (about 5 is usual) or the counter
    // wraps, either of which means the window lasted longer than its clk count. The wrap is seen as the top
    // bit falling, one cycle late, because an all-ones compare in front of the counter misses 200 MHz.
    logic window;
    logic window_meta, window_fdiv, counting;
    logic toggle_meta, toggle_fdiv, toggle_last;
    logic [GAP_WIDTH-1:0] gap;
    logic overrun;
    logic [COUNT_WIDTH-1:0] count_fdiv;
    logic count_top;

    always_ff @(posedge fdiv or negedge reset_fdiv_n)
        if (!reset_fdiv_n) begin
            window_meta <= 1'b0;
            window_fdiv <= 1'b0;
            counting    <= 1'b0;
            count_fdiv  <= '0;
            toggle_meta <= 1'b0;
            toggle_fdiv <= 1'b0;
            toggle_last <= 1'b0;
            gap         <= '0;
            count_top   <= 1'b0;
            overrun     <= 1'b0;
        end else begin
            window_meta <= window;
            window_fdiv <= window_meta;
            counting    <= window_fdiv;
            {toggle_last, toggle_fdiv, toggle_meta} <= {toggle_fdiv, toggle_meta, clk_toggle};
            if (toggle_fdiv != toggle_last)
                gap <= '0;
            else if (gap != GAP_WIDTH'(GAP_LIMIT))
                gap <= gap + 1'b1;
            if (window_fdiv && !counting) begin
                count_fdiv <= 1;
                count_top  <= 1'b0;
                overrun    <= 1'b0;
            end else if (window_fdiv) begin
                count_fdiv <= count_fdiv + 1'b1;
                count_top  <= count_fdiv[COUNT_WIDTH-1];
                if ((count_top && !count_fdiv[COUNT_WIDTH-1]) || gap == GAP_WIDTH'(GAP_LIMIT))
                    overrun <= 1'b1;
            end
        end

    // Counting flag back into clk
    // count_fdiv and overrun are read only after this flag has fallen, so they are frozen while they cross.
    logic counting_meta, counting_clk;
    always_ff @(posedge clk or negedge reset_clk_n)
        if (!reset_clk_n) {counting_clk, counting_meta} <= 2'b00;
        else              {counting_clk, counting_meta} <= {counting_meta, counting};

    // Outputs
    logic hold_flag, done_flag, err_flag;
    assign hold = hold_flag & awake_n;
    assign done = done_flag & awake_n;
    assign err  = err_flag & awake_n;

    // Stored band edges, kept through pd and cleared by reset
    logic stored;
    logic [STORE_WIDTH-1:0] store_low[4];
    logic [STORE_WIDTH-1:0] store_high[4];

    // Search sequencer
    typedef enum logic [3:0] {IDLE, WAKE, SETTLING, COUNTING, DRAINING, SCALING, STORING, LOOKUP, SCORING,
                              DECIDING} state_t;

    state_t state;
    logic start_last;
    logic [TIMER_WIDTH-1:0] timer;
    logic seen_counting, overran;
    logic calibrating, warm;
    logic [PRODUCT_WIDTH-1:0] multiplicand, low_product, high_product;
    logic [RATIO_WIDTH-1:0] low_ratio_left, high_ratio_left;
    logic [3:0] step;
    logic [EDGE_WIDTH-1:0] low_edge, high_edge;
    logic [TARGET_WIDTH-1:0] target_held;
    logic [1:0] code;
    logic first;
    logic toward_high;
    logic [1:0] best_code;
    logic signed [MARGIN_WIDTH-1:0] best_margin;
    logic signed [MARGIN_WIDTH-1:0] low_margin, high_margin, margin;

    // Score of the code in hand
    logic signed [MARGIN_WIDTH-1:0] low_distance, high_distance;
    assign low_distance  = MARGIN_WIDTH'(target_held) - MARGIN_WIDTH'(low_edge);
    assign high_distance = MARGIN_WIDTH'(high_edge) - MARGIN_WIDTH'(target_held);

    // A target further than 0.39 % (1/256) outside the reach of every code is out of every band
    logic signed [MARGIN_WIDTH-1:0] outside_limit;
    assign outside_limit = MARGIN_WIDTH'(target_held >> OUTSIDE_SHIFT);

    logic limited_high, better, has_next, walk_on;
    assign limited_high = high_margin < low_margin;
    assign better = margin > best_margin;
    assign has_next = toward_high ? code != 2'd0 : code != 2'd3;
    // Walk on while the score improves and the nearer edge is on the side we walk to
    assign walk_on = (first || (better && limited_high == toward_high))
                     && (first ? (limited_high ? code != 2'd0 : code != 2'd3) : has_next);

    // A wake window's count is scaled to a calibration window's by the shift
    logic [PRODUCT_WIDTH-1:0] scaled_count;
    assign scaled_count = calibrating ? PRODUCT_WIDTH'(count_fdiv) : PRODUCT_WIDTH'(count_fdiv) << WAKE_SHIFT;

    // Stored edges
    always_ff @(posedge clk or negedge reset_clk_n)
        if (!reset_clk_n) begin
            stored <= 1'b0;
            for (int index = 0; index < 4; index++) begin
                store_low[index]  <= '0;
                store_high[index] <= '0;
            end
        end else if (awake_n) begin
            // A calibration clears the store when it starts and fills it as it goes, so one that pd or
            // an err cuts short leaves nothing valid; pd alone keeps the store.
            if (state == IDLE && start && !start_last && cal)
                stored <= 1'b0;
            if (state == STORING && calibrating) begin
                store_low[code]  <= STORE_WIDTH'(low_product[RATIO_FRAC +: EDGE_WIDTH]);
                store_high[code] <= STORE_WIDTH'(high_product[RATIO_FRAC +: EDGE_WIDTH]);
                if (code == 2'd3)
                    stored <= 1'b1;
            end
        end

    always_ff @(posedge clk or negedge reset_clk_n)
        if (!reset_clk_n) begin
            state         <= IDLE;
            start_last    <= 1'b0;
            timer         <= '0;
            window        <= 1'b0;
            seen_counting <= 1'b0;
            overran       <= 1'b0;
            calibrating   <= 1'b0;
            warm          <= 1'b0;
            multiplicand  <= '0;
            low_product   <= '0;
            high_product  <= '0;
            low_ratio_left  <= '0;
            high_ratio_left <= '0;
            step          <= '0;
            low_edge      <= '0;
            high_edge     <= '0;
            target_held   <= '0;
            first         <= 1'b1;
            toward_high   <= 1'b0;
            best_code     <= FIRST_CODE;
            best_margin   <= '0;
            low_margin    <= '0;
            high_margin   <= '0;
            margin        <= '0;
            code          <= FIRST_CODE;
            band          <= FIRST_CODE;
            hold_flag     <= 1'b0;
            done_flag     <= 1'b0;
            err_flag      <= 1'b0;
        end else if (!awake_n) begin
            // pd aborts a run but keeps band, so that the VCO wakes on the code it had
            state       <= IDLE;
            start_last  <= 1'b0;
            window      <= 1'b0;
            calibrating <= 1'b0;
            warm        <= 1'b0;
            hold_flag   <= 1'b0;
            done_flag   <= 1'b0;
            err_flag    <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                IDLE:
                    if (start && !start_last) begin
                        target_held <= target;
                        calibrating <= cal;
                        warm        <= !cal && stored;
                        first       <= 1'b1;
                        hold_flag   <= 1'b1;
                        done_flag   <= 1'b0;
                        err_flag    <= 1'b0;
                        if (!cal && stored) begin
                            code  <= FIRST_CODE;
                            state <= LOOKUP;
                        end else begin
                            code  <= cal ? 2'd0 : FIRST_CODE;
                            band  <= cal ? 2'd0 : FIRST_CODE;
                            timer <= TIMER_WIDTH'(DELAY - 1);
                            state <= WAKE;
                        end
                    end

                WAKE, SETTLING:
                    if (timer == 0) begin
                        state         <= COUNTING;
                        timer         <= TIMER_WIDTH'((calibrating ? CAL_WINDOW : WINDOW) - 1);
                        window        <= 1'b1;
                        seen_counting <= 1'b0;
                    end else
                        timer <= timer - 1'b1;

                COUNTING: begin
                    if (counting_clk)
                        seen_counting <= 1'b1;
                    if (timer == 0) begin
                        window <= 1'b0;
                        timer  <= TIMER_WIDTH'(DRAIN_TIMEOUT - 1);
                        state  <= DRAINING;
                    end else
                        timer <= timer - 1'b1;
                end

                // No fdiv edge in the window, or fdiv stopped inside it
                DRAINING:
                    if (!seen_counting || (counting_clk && timer == 0)) begin
                        state     <= IDLE;
                        hold_flag <= 1'b0;
                        done_flag <= 1'b1;
                        err_flag  <= 1'b1;
                    end else if (!counting_clk) begin
                        multiplicand    <= scaled_count;
                        overran         <= overrun;
                        low_ratio_left  <= ratio_low(code);
                        high_ratio_left <= ratio_high(code);
                        // half a unit, so that the edges are rounded
                        low_product     <= PRODUCT_WIDTH'(1) << (RATIO_FRAC - 1);
                        high_product    <= PRODUCT_WIDTH'(1) << (RATIO_FRAC - 1);
                        step            <= 4'd15;
                        state           <= SCALING;
                    end else
                        timer <= timer - 1'b1;

                // Count times both ratios, one ratio bit a cycle
                // overrun was copied with the count and is judged here, so that it drives one flop across the
                // crossing.
                SCALING: begin
                    if (low_ratio_left[0])
                        low_product <= low_product + multiplicand;
                    if (high_ratio_left[0])
                        high_product <= high_product + multiplicand;
                    multiplicand    <= multiplicand << 1;
                    low_ratio_left  <= low_ratio_left >> 1;
                    high_ratio_left <= high_ratio_left >> 1;
                    step            <= step - 1'b1;
                    if (step == 0 && overran) begin
                        state     <= IDLE;
                        hold_flag <= 1'b0;
                        done_flag <= 1'b1;
                        err_flag  <= 1'b1;
                    end else if (step == 0)
                        state <= STORING;
                end

                // A calibration stores the edges and counts the next code; after the last it selects
                STORING: begin
                    low_edge  <= low_product[RATIO_FRAC +: EDGE_WIDTH];
                    high_edge <= high_product[RATIO_FRAC +: EDGE_WIDTH];
                    if (!calibrating)
                        state <= SCORING;
                    else if (code != 2'd3) begin
                        code  <= code + 1'b1;
                        band  <= code + 1'b1;
                        timer <= TIMER_WIDTH'(SETTLE - 1);
                        state <= SETTLING;
                    end else begin
                        code  <= FIRST_CODE;
                        warm  <= 1'b1;
                        state <= LOOKUP;
                    end
                end

                LOOKUP: begin
                    low_edge  <= EDGE_WIDTH'(store_low[code]);
                    high_edge <= EDGE_WIDTH'(store_high[code]);
                    state     <= SCORING;
                end

                SCORING: begin
                    low_margin  <= low_distance;
                    high_margin <= high_distance;
                    margin      <= low_distance < high_distance ? low_distance : high_distance;
                    state       <= DECIDING;
                end

                DECIDING: begin
                    if (first || better) begin
                        best_code   <= code;
                        best_margin <= margin;
                    end

                    if (walk_on) begin
                        code        <= limited_high ? code - 1'b1 : code + 1'b1;
                        if (!warm)
                            band <= limited_high ? code - 1'b1 : code + 1'b1;
                        toward_high <= limited_high;
                        first       <= 1'b0;
                        timer       <= TIMER_WIDTH'(SETTLE - 1);
                        if (warm) state <= LOOKUP;
                        else      state <= SETTLING;
                    end else begin
                        // The chosen code, with err if the target lies outside its reach by more than the
                        // count, hold and drift can move it
                        code      <= (first || better) ? code : best_code;
                        band      <= (first || better) ? code : best_code;
                        err_flag  <= ((first || better) ? margin : best_margin) < -outside_limit;
                        state     <= IDLE;
                        hold_flag <= 1'b0;
                        done_flag <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
