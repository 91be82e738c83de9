// Self-checking testbench of band_search around a behavioural VCO read from one corner's table
`timescale 1ns / 1fs

module band_search_tb;

    localparam real CLK_PERIOD_NS = 31.25;
    localparam real DIVIDE = 16.0;
    localparam int MAX_POINTS = 256;
    localparam int TARGET_FRACTION = 2;
    localparam real SLOWEST_WAKE_NS = 1100.0;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic pd = 1'b0;
    logic fdiv = 1'b0;
    logic [14:0] target = '0;
    logic [1:0] band;
    logic hold, done, err;

    band_search dut (.*);

    always #(CLK_PERIOD_NS / 2) clk = ~clk;

    // VCO table
    int points;
    int table_vtune_mv[0:3][0:MAX_POINTS-1];
    real table_freq_khz[0:3][0:MAX_POINTS-1];

    task automatic load_table(input string path);
        int file, code, vtune_mv, freq_khz, read;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open table %s", path);
            $finish(1);
        end
        read = $fscanf(file, "%d", points);
        if (read != 1 || points < 2 || points > MAX_POINTS) begin
            $display("ERROR bad point count in %s", path);
            $finish(1);
        end
        for (int index = 0; index < 4 * points; index++) begin
            read = $fscanf(file, "%d %d %d", code, vtune_mv, freq_khz);
            if (read != 3 || code != index / points) begin
                $display("ERROR bad row %0d in %s", index, path);
                $finish(1);
            end
            table_vtune_mv[code][index % points] = vtune_mv;
            table_freq_khz[code][index % points] = freq_khz;
        end
        $fclose(file);
    endtask

    function automatic real vco_khz(input int code, input real vtune_mv);
        for (int index = 0; index < points - 1; index++)
            if (vtune_mv <= table_vtune_mv[code][index + 1])
                return table_freq_khz[code][index]
                     + (table_freq_khz[code][index + 1] - table_freq_khz[code][index])
                     * (vtune_mv - table_vtune_mv[code][index])
                     / (table_vtune_mv[code][index + 1] - table_vtune_mv[code][index]);
        return table_freq_khz[code][points - 1];
    endfunction

    // Behavioural VCO and its divide-by-16
    // The first edge after a wake comes phase periods late, which moves every window's count by up to one.
    logic running = 1'b0;
    real hold_mv = 900.0;
    real phase = 0.0;
    real half_period_ns[0:3];

    always @(hold_mv)
        for (int code = 0; code < 4; code++)
            half_period_ns[code] = DIVIDE * 0.5e6 / vco_khz(code, hold_mv);

    always begin
        wait (running);
        #(2.0 * phase * half_period_ns[band]);
        while (running) begin
            fdiv = 1'b1;
            #(half_period_ns[band]);
            fdiv = 1'b0;
            #(half_period_ns[band]);
        end
    end

    // Results
    int failures = 0;
    real search_us = 0.0;
    string corner;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", corner, message);
    endtask

    function automatic logic [14:0] target_for(input real channel_khz);
        return 15'($rtoi(channel_khz * 1.0e3 / DIVIDE * dut.WINDOW * CLK_PERIOD_NS * 1.0e-9
                         * (1 << TARGET_FRACTION) + 0.5));
    endfunction

    function automatic bit reaches(input int code, input real channel_khz);
        return vco_khz(code, 1600.0) <= channel_khz && channel_khz <= vco_khz(code, 200.0);
    endfunction

    function automatic int limit_cycles();
        return dut.DELAY + 3 * (dut.WINDOW + dut.SETTLE + dut.DRAIN_TIMEOUT + 8) + 20;
    endfunction

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // Wait for done, checking that hold stays high until it
    task automatic wait_done(input string label, output bit finished);
        finished = 1'b0;
        for (int cycle = 0; cycle < limit_cycles(); cycle++) begin
            @(negedge clk);
            if (done) begin
                finished = 1'b1;
                if (hold !== 1'b0) fail({label, ": hold still high with done"});
                return;
            end
            if (hold !== 1'b1) begin
                fail({label, ": hold fell before done"});
                return;
            end
        end
        fail({label, ": no done"});
    endtask

    task automatic wake_vco(input real delay_ns, input real start_phase);
        running = 1'b0;
        #(CLK_PERIOD_NS);
        phase = start_phase;
        fork
            begin
                #(delay_ns);
                running = 1'b1;
            end
        join_none
    endtask

    // One search on a running VCO with vtune held at hold_mv
    task automatic search(input real channel_khz, input real vtune_mv, input real start_phase,
                          input real wake_ns, input string label);
        real started;
        bit finished;
        hold_mv = vtune_mv;
        target = target_for(channel_khz);
        wake_vco(wake_ns, start_phase);
        @(negedge clk);
        started = $realtime;
        pulse_start();
        wait_done(label, finished);
        if (!finished) return;
        if (($realtime - started) / 1.0e3 > search_us) search_us = ($realtime - started) / 1.0e3;
        if (err !== 1'b0) fail({label, ": err raised"});
        else if (!reaches(band, channel_khz))
            fail($sformatf("%s: code %0d reaches %0.0f to %0.0f kHz", label, band,
                           vco_khz(band, 1600.0), vco_khz(band, 200.0)));
    endtask

    initial begin
        string table_path;
        bit finished;
        real channel_khz;
        real vtune_mv;

        rst_n = 1'b0;
        if (!$value$plusargs("table=%s", table_path)) begin
            $display("ERROR no +table=FILE");
            $finish(1);
        end
        if (!$value$plusargs("corner=%s", corner)) corner = table_path;
        load_table(table_path);
        hold_mv = 899.0;
        #1 hold_mv = 900.0;

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        if (hold !== 1'b0 || done !== 1'b0 || err !== 1'b0) fail("outputs after reset");

        // Every channel, vtune held 20 mV either side, three fdiv phases
        for (int channel = 0; channel <= 62; channel++) begin
            channel_khz = 2380000.0 + 2000.0 * channel;
            for (int hold_index = 0; hold_index < 2; hold_index++) begin
                vtune_mv = hold_index ? 920.0 : 880.0;
                for (int phase_index = 0; phase_index < 3; phase_index++)
                    search(channel_khz, vtune_mv, phase_index / 3.0, 0.0,
                           $sformatf("channel %0.0f kHz, vtune %0.0f mV, phase %0d/3",
                                     channel_khz, vtune_mv, phase_index));
            end
        end

        // Late wake: the VCO runs only after the slowest wake
        search(2440000.0, 900.0, 0.5, SLOWEST_WAKE_NS, "late wake");

        // Late start, long after the VCO settled
        hold_mv = 900.0;
        wake_vco(0.0, 0.0);
        #(20000.0);
        target = target_for(2490000.0);
        pulse_start();
        wait_done("late start", finished);
        if (finished && (err !== 1'b0 || !reaches(band, 2490000.0))) fail("late start: wrong result");

        // No fdiv at all
        running = 1'b0;
        target = target_for(2440000.0);
        pulse_start();
        wait_done("fdiv absent", finished);
        if (finished && err !== 1'b1) fail("fdiv absent: no err");

        // fdiv stops inside the first window
        wake_vco(0.0, 0.0);
        pulse_start();
        #((dut.DELAY + 100) * CLK_PERIOD_NS);
        running = 1'b0;
        wait_done("fdiv stops", finished);
        if (finished && err !== 1'b1) fail("fdiv stops: no err");

        // A start is ignored while pd is high
        pd = 1'b1;
        pulse_start();
        repeat (4) @(negedge clk);
        if (hold !== 1'b0) fail("start taken while pd high");
        pd = 1'b0;

        // pd pulse inside the first window aborts at once, and the next start begins afresh
        wake_vco(0.0, 0.25);
        target = target_for(2440000.0);
        pulse_start();
        #((dut.DELAY + 300) * CLK_PERIOD_NS);
        pd = 1'b1;
        running = 1'b0;
        #(CLK_PERIOD_NS + 1.0);
        if (hold !== 1'b0) fail("pd pulse: hold not released within a clk period");
        if (done !== 1'b0 || err !== 1'b0) fail("pd pulse: done or err raised");
        #(100.0);
        pd = 1'b0;
        search(2440000.0, 900.0, 0.75, SLOWEST_WAKE_NS, "search after pd pulse");

        $display("failures = %0d", failures);
        $display("search_us = %0.3f", search_us);
        $finish(0);
    end

endmodule
