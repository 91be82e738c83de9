// Band search for tamedtank: picks the band code at wake-up while the synthesizer holds vtune at 0.9 V.
// After a start it waits DELAY clk cycles for the VCO to wake, then counts fdiv edges over windows of
// WINDOW clk cycles, one band code a window, and scores each code by how far the target lies inside that
// code's reach (its count scaled by the reach ratios below). It walks from code 01 towards the better
// neighbour while the score improves, so a search takes two or three windows, and a window with no fdiv
// edge ends on a time-out with err. With the ratios of reach_ratios.svh every channel keeps 14 MHz
// (0.59 %) or more to the end of its code's reach at the five corners; an 8 us window (about 1160 counts)
// spends 0.086 % of it on one count, 0.011 % on the target's rounding and up to 0.07 % on 20 mV of
// hold error.

module band_search #(
    parameter int DELAY = 40,
    parameter int WINDOW = 256,
    parameter int SETTLE = 4,
    parameter int DRAIN_TIMEOUT = 16,
    parameter int COUNT_WIDTH = 13,
    parameter int TARGET_WIDTH = 15
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    start,
    input  logic                    pd,
    input  logic                    fdiv,
    input  logic [TARGET_WIDTH-1:0] target,
    output logic [1:0]              band,
    output logic                    hold,
    output logic                    done,
    output logic                    err
);

    // Fixed-point reach ratios, Q2.14
    localparam int RATIO_FRAC = 14;
    localparam int TARGET_FRAC = 2;
    localparam int PRODUCT_WIDTH = COUNT_WIDTH + RATIO_FRAC + 2;
    localparam int MARGIN_WIDTH = PRODUCT_WIDTH + 2;

    localparam logic [1:0] FIRST_CODE = 2'b01;

    // Reach ratios f(1.6 V) / f(0.9 V) and f(0.2 V) / f(0.9 V) of each code, generated from the
    // transistor frequencies of the five corners; the tune bench reads the same file.
    `include "reach_ratios.svh"

    function automatic logic [15:0] ratio_low(input logic [1:0] code);
        case (code)
            2'd0: ratio_low = RATIO_LOW_0;
            2'd1: ratio_low = RATIO_LOW_1;
            2'd2: ratio_low = RATIO_LOW_2;
            default: ratio_low = RATIO_LOW_3;
        endcase
    endfunction

    function automatic logic [15:0] ratio_high(input logic [1:0] code);
        case (code)
            2'd0: ratio_high = RATIO_HIGH_0;
            2'd1: ratio_high = RATIO_HIGH_1;
            2'd2: ratio_high = RATIO_HIGH_2;
            default: ratio_high = RATIO_HIGH_3;
        endcase
    endfunction

    // Reset release, clk domain
    logic reset_meta, reset_clk_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_clk_n, reset_meta} <= 2'b00;
        else        {reset_clk_n, reset_meta} <= {reset_meta, 1'b1};

    // Reset release, fdiv domain
    // Assertion stays asynchronous so the counter is cleared even when fdiv is flat.
    logic reset_fdiv_meta, reset_fdiv_n;
    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) {reset_fdiv_n, reset_fdiv_meta} <= 2'b00;
        else        {reset_fdiv_n, reset_fdiv_meta} <= {reset_fdiv_meta, 1'b1};

    // Window enable into fdiv
    logic window;
    logic window_meta, window_fdiv, counting;
    logic [COUNT_WIDTH-1:0] count_fdiv;

    always_ff @(posedge fdiv or negedge reset_fdiv_n)
        if (!reset_fdiv_n) begin
            window_meta <= 1'b0;
            window_fdiv <= 1'b0;
            counting    <= 1'b0;
            count_fdiv  <= '0;
        end else begin
            window_meta <= window;
            window_fdiv <= window_meta;
            counting    <= window_fdiv;
            if (window_fdiv && !counting)
                count_fdiv <= 1;
            else if (window_fdiv)
                count_fdiv <= count_fdiv + 1'b1;
        end

    // Counting flag back into clk
    // count_fdiv is read only after this flag has fallen, so it is frozen while it crosses.
    logic counting_meta, counting_clk;
    always_ff @(posedge clk or negedge reset_clk_n)
        if (!reset_clk_n) {counting_clk, counting_meta} <= 2'b00;
        else              {counting_clk, counting_meta} <= {counting_meta, counting};

    // Search sequencer
    typedef enum logic [2:0] {IDLE, WAKE, SETTLING, COUNTING, DRAINING, SCALING, SCORING, DECIDING} state_t;

    state_t state;
    logic start_last;
    logic [10:0] timer;
    logic seen_counting;
    logic [PRODUCT_WIDTH-1:0] multiplicand, low_edge, high_edge;
    logic [15:0] low_ratio_left, high_ratio_left;
    logic [3:0] step;
    logic [TARGET_WIDTH-1:0] target_held;
    logic first;
    logic toward_high;
    logic [1:0] best_code;
    logic signed [MARGIN_WIDTH-1:0] best_margin;
    logic signed [MARGIN_WIDTH-1:0] low_margin, high_margin, margin;

    // Score of the code just counted
    logic signed [MARGIN_WIDTH-1:0] target_scaled, low_distance, high_distance;
    assign target_scaled = MARGIN_WIDTH'(target_held) <<< (RATIO_FRAC - TARGET_FRAC);
    assign low_distance  = target_scaled - MARGIN_WIDTH'(low_edge);
    assign high_distance = MARGIN_WIDTH'(high_edge) - target_scaled;

    logic limited_high, better, has_next;
    assign limited_high = high_margin < low_margin;
    assign better = margin > best_margin;
    assign has_next = toward_high ? band != 2'd0 : band != 2'd3;

    always_ff @(posedge clk or negedge reset_clk_n)
        if (!reset_clk_n) begin
            state         <= IDLE;
            start_last    <= 1'b0;
            timer         <= '0;
            window        <= 1'b0;
            seen_counting <= 1'b0;
            multiplicand  <= '0;
            low_edge      <= '0;
            high_edge     <= '0;
            low_ratio_left  <= '0;
            high_ratio_left <= '0;
            step          <= '0;
            target_held   <= '0;
            first         <= 1'b1;
            toward_high   <= 1'b0;
            best_code     <= FIRST_CODE;
            best_margin   <= '0;
            low_margin    <= '0;
            high_margin   <= '0;
            margin        <= '0;
            band          <= FIRST_CODE;
            hold          <= 1'b0;
            done          <= 1'b0;
            err           <= 1'b0;
        end else begin
            start_last <= start;

            // pd aborts a search at once, and a start while pd is high is ignored
            if (pd) begin
                if (state != IDLE) begin
                    state  <= IDLE;
                    window <= 1'b0;
                    hold   <= 1'b0;
                    done   <= 1'b0;
                    err    <= 1'b0;
                end
            end else begin
                case (state)
                    IDLE:
                        if (start && !start_last) begin
                            state       <= WAKE;
                            timer       <= 11'(DELAY - 1);
                            target_held <= target;
                            band        <= FIRST_CODE;
                            first       <= 1'b1;
                            hold        <= 1'b1;
                            done        <= 1'b0;
                            err         <= 1'b0;
                        end

                    WAKE, SETTLING:
                        if (timer == 0) begin
                            state         <= COUNTING;
                            timer         <= 11'(WINDOW - 1);
                            window        <= 1'b1;
                            seen_counting <= 1'b0;
                        end else
                            timer <= timer - 1'b1;

                    COUNTING: begin
                        if (counting_clk)
                            seen_counting <= 1'b1;
                        if (timer == 0) begin
                            window <= 1'b0;
                            timer  <= 11'(DRAIN_TIMEOUT - 1);
                            state  <= DRAINING;
                        end else
                            timer <= timer - 1'b1;
                    end

                    // No fdiv edge in the window, or fdiv stopped inside it
                    DRAINING:
                        if (!seen_counting || (counting_clk && timer == 0)) begin
                            state <= IDLE;
                            hold  <= 1'b0;
                            done  <= 1'b1;
                            err   <= 1'b1;
                        end else if (!counting_clk) begin
                            multiplicand    <= PRODUCT_WIDTH'(count_fdiv);
                            low_ratio_left  <= ratio_low(band);
                            high_ratio_left <= ratio_high(band);
                            low_edge        <= '0;
                            high_edge       <= '0;
                            step            <= 4'd15;
                            state           <= SCALING;
                        end else
                            timer <= timer - 1'b1;

                    // Count times both ratios, one ratio bit a cycle
                    SCALING: begin
                        if (low_ratio_left[0])
                            low_edge <= low_edge + multiplicand;
                        if (high_ratio_left[0])
                            high_edge <= high_edge + multiplicand;
                        multiplicand    <= multiplicand << 1;
                        low_ratio_left  <= low_ratio_left >> 1;
                        high_ratio_left <= high_ratio_left >> 1;
                        step            <= step - 1'b1;
                        if (step == 0)
                            state <= SCORING;
                    end

                    SCORING: begin
                        low_margin  <= low_distance;
                        high_margin <= high_distance;
                        margin      <= low_distance < high_distance ? low_distance : high_distance;
                        state       <= DECIDING;
                    end

                    DECIDING: begin
                        if (first || better) begin
                            best_code   <= band;
                            best_margin <= margin;
                        end

                        // Walk on while the score improves and the nearer edge is on the side we walk to
                        if ((first || (better && limited_high == toward_high))
                            && (first ? (limited_high ? band != 2'd0 : band != 2'd3) : has_next)) begin
                            band        <= limited_high ? band - 1'b1 : band + 1'b1;
                            toward_high <= limited_high;
                            first       <= 1'b0;
                            timer       <= 11'(SETTLE - 1);
                            state       <= SETTLING;
                        end else begin
                            band  <= (first || better) ? band : best_code;
                            state <= IDLE;
                            hold  <= 1'b0;
                            done  <= 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end

endmodule
