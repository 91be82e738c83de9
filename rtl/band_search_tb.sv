// Self-checking testbench of band_search around a behavioural VCO read from one corner's table.
// With +cal_table=FILE it runs the drift cases only: calibration on that table, selection on +table.
`timescale 1ns / 1fs

module band_search_tb;

    localparam real CLK_PERIOD_NS = 31.25;
    localparam real DIVIDE = 16.0;
    localparam int MAX_POINTS = 256;
    localparam real SLOWEST_WAKE_NS = 1100.0;
    localparam real DRIFT = 0.0036;          // frequency drift between calibration and selection
    localparam real RESET_OFFSET = 0.03;     // a calibration far from the VCO, for the reset case
    localparam real WRAP_SCALE = 1.8;        // fdiv fast enough to wrap the counter, too slow to trip the clk check
    localparam int MISSING_PER_MILLE = 10;   // fdiv edges left out in the missing-edge case
    localparam int CLOCK_STOPS = 40;         // wake searches with clk stopped inside a window
    localparam int CAL_CLOCK_STOPS = 5;      // calibrations with clk stopped inside a window
    localparam real WARM_LIMIT_NS = 1000.0;  // a start that takes longer than this searched at wake
    localparam real TIME_LIMIT_NS = 100.0e6;
    localparam real VCO_WAKE_NS = 600.0;     // the VCO's wake-up, about the longest of the sign-off

    logic clk = 1'b0;
    logic clk_run = 1'b1;
    logic rst_n;
    logic start = 1'b0;
    logic cal = 1'b0;
    logic pd = 1'b0;
    logic fdiv = 1'b0;
    logic [14:0] target = '0;
    logic [1:0] band;
    logic hold, done, err;

    band_search dut (.*);

    always begin
        #(CLK_PERIOD_NS / 2);
        if (clk_run) clk = ~clk;
    end

    // VCO tables: slot 0 is the table at selection, slot 1 the table at calibration in the drift cases
    int points[0:1];
    int table_vtune_mv[0:1][0:3][0:MAX_POINTS-1];
    real table_freq_khz[0:1][0:3][0:MAX_POINTS-1];

    task automatic load_table(input int slot, input string path);
        int file, code, vtune_mv, freq_khz, read, count;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open table %s", path);
            $finish(1);
        end
        read = $fscanf(file, "%d", count);
        if (read != 1 || count < 2 || count > MAX_POINTS) begin
            $display("ERROR bad point count in %s", path);
            $finish(1);
        end
        points[slot] = count;
        for (int index = 0; index < 4 * count; index++) begin
            read = $fscanf(file, "%d %d %d", code, vtune_mv, freq_khz);
            if (read != 3 || code != index / count) begin
                $display("ERROR bad row %0d in %s", index, path);
                $finish(1);
            end
            table_vtune_mv[slot][code][index % count] = vtune_mv;
            table_freq_khz[slot][code][index % count] = freq_khz;
        end
        $fclose(file);
    endtask

    function automatic real vco_khz(input int slot, input int code, input real vtune_mv);
        for (int index = 0; index < points[slot] - 1; index++)
            if (vtune_mv <= table_vtune_mv[slot][code][index + 1])
                return table_freq_khz[slot][code][index]
                     + (table_freq_khz[slot][code][index + 1] - table_freq_khz[slot][code][index])
                     * (vtune_mv - table_vtune_mv[slot][code][index])
                     / (table_vtune_mv[slot][code][index + 1] - table_vtune_mv[slot][code][index]);
        return table_freq_khz[slot][code][points[slot] - 1];
    endfunction

    // Behavioural VCO and its divide-by-16
    // The first edge after a wake comes phase periods late, which moves every window's count by up to one.
    // With missing_per_mille above zero, that share of fdiv pulses is left out, from a fixed seed.
    logic running = 1'b0;
    real hold_mv = 900.0;
    real freq_scale = 1.0;
    int vco_slot = 0;
    real phase = 0.0;
    real half_period_ns[0:3];
    int missing_per_mille = 0;
    int missing_seed = 20261224;

    always @(hold_mv or freq_scale or vco_slot)
        for (int code = 0; code < 4; code++)
            half_period_ns[code] = DIVIDE * 0.5e6 / (vco_khz(vco_slot, code, hold_mv) * freq_scale);

    always begin
        wait (running);
        #(2.0 * phase * half_period_ns[band]);
        while (running) begin
            if (missing_per_mille == 0 || $dist_uniform(missing_seed, 0, 999) >= missing_per_mille)
                fdiv = 1'b1;
            #(half_period_ns[band]);
            fdiv = 1'b0;
            #(half_period_ns[band]);
        end
    end

    // A warm selection must leave band alone until done
    bit selecting = 1'b0;
    logic [1:0] band_before;
    int band_moves = 0;
    always @(negedge clk)
        if (selecting && done !== 1'b1 && band !== band_before) band_moves++;

    // Results
    int failures = 0;
    int checks = 0;
    real cal_max_us = 0.0;

    // Times of each kind of start: searches and selections, from start and from pd falling
    typedef enum int {SEARCH, SELECT, PD_SEARCH, PD_SELECT} timing_t;
    string timing_name[4] = '{"search", "select", "pd_search", "pd_select"};
    real longest_us[4] = '{0.0, 0.0, 0.0, 0.0};
    real total_us[4] = '{0.0, 0.0, 0.0, 0.0};
    int timed[4] = '{0, 0, 0, 0};

    task automatic record_time(input timing_t kind, input real taken_us);
        if (taken_us > longest_us[kind]) longest_us[kind] = taken_us;
        total_us[kind] += taken_us;
        timed[kind]++;
    endtask
    int missing_wrong = 0, missing_flagged = 0, missing_cases = 0;
    bit counting_missing = 1'b0;
    string corner;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", corner, message);
    endtask

    // The count that the channel gives over one calibration window
    function automatic logic [14:0] target_for(input real channel_khz);
        return 15'($rtoi(channel_khz * 1.0e3 / DIVIDE * dut.CAL_WINDOW * CLK_PERIOD_NS * 1.0e-9 + 0.5));
    endfunction

    function automatic bit reaches(input int code, input real channel_khz);
        return vco_khz(0, code, 1600.0) <= channel_khz && channel_khz <= vco_khz(0, code, 200.0);
    endfunction

    // The code whose reach lies nearest the channel, and whether any code reaches it
    function automatic int nearest_code(input real channel_khz);
        real distance, best;
        int code_found;
        best = 1.0e12;
        code_found = 0;
        for (int code = 0; code < 4; code++) begin
            if (channel_khz < vco_khz(0, code, 1600.0)) distance = vco_khz(0, code, 1600.0) - channel_khz;
            else if (channel_khz > vco_khz(0, code, 200.0)) distance = channel_khz - vco_khz(0, code, 200.0);
            else distance = 0.0;
            if (distance < best) begin
                best = distance;
                code_found = code;
            end
        end
        return code_found;
    endfunction

    function automatic bit reached_by_any(input real channel_khz);
        for (int code = 0; code < 4; code++)
            if (reaches(code, channel_khz)) return 1'b1;
        return 1'b0;
    endfunction

    function automatic int limit_cycles(input bit calibration);
        if (calibration)
            return dut.DELAY + 4 * (dut.CAL_WINDOW + dut.SETTLE + dut.DRAIN_TIMEOUT + 24) + 60;
        return dut.DELAY + 3 * (dut.WINDOW + dut.SETTLE + dut.DRAIN_TIMEOUT + 24) + 20;
    endfunction

    task automatic pulse_start(input bit calibration);
        @(negedge clk) begin
            start = 1'b1;
            cal = calibration;
        end
        @(negedge clk) start = 1'b0;
    endtask

    // Wait for done, checking that hold stays high until it
    task automatic wait_done(input string label, input bit calibration, output bit finished);
        finished = 1'b0;
        for (int cycle = 0; cycle < limit_cycles(calibration); cycle++) begin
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

    // After pd falls, a start that is high is taken once pd's release has crossed into clk
    task automatic await_hold(input string label);
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(negedge clk);
            if (hold === 1'b1) return;
        end
        fail({label, ": no search after pd fell"});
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

    // The result of a start: a code that reaches the channel, or err with the nearest code when none does
    task automatic check_result(input string label, input real channel_khz);
        checks++;
        if (!reached_by_any(channel_khz)) begin
            if (err !== 1'b1) fail({label, ": no err for a channel that no code reaches"});
            else if (band !== 2'(nearest_code(channel_khz)))
                fail($sformatf("%s: err with code %0d, nearest is %0d", label, band, nearest_code(channel_khz)));
        end else if (err !== 1'b0) fail({label, ": err raised"});
        else if (!reaches(band, channel_khz))
            fail($sformatf("%s: code %0d reaches %0.0f to %0.0f kHz", label, band,
                           vco_khz(0, band, 1600.0), vco_khz(0, band, 200.0)));
    endtask

    // The missing-edge case counts its wrong codes as a figure instead of failing
    task automatic check_missing(input real channel_khz);
        missing_cases++;
        if (err === 1'b1) missing_flagged++;
        else if (!reaches(band, channel_khz)) missing_wrong++;
    endtask

    // One search at wake on a VCO with vtune held at hold_mv and nothing stored
    task automatic search(input real channel_khz, input real vtune_mv, input real start_phase,
                          input real wake_ns, input string label);
        real started, taken_us;
        bit finished;
        hold_mv = vtune_mv;
        target = target_for(channel_khz);
        wake_vco(wake_ns, start_phase);
        @(negedge clk);
        started = $realtime;
        pulse_start(1'b0);
        wait_done(label, 1'b0, finished);
        if (!finished) return;
        taken_us = ($realtime - started) / 1.0e3;
        if (counting_missing) begin
            check_missing(channel_khz);
            return;
        end
        if (taken_us * 1.0e3 < WARM_LIMIT_NS) fail({label, ": no search at wake"});
        record_time(SEARCH, taken_us);
        check_result(label, channel_khz);
    endtask

    // One calibration at vtune_mv with the VCO off its table by scale; its own pick is checked there
    task automatic calibrate(input real vtune_mv, input real scale, input int slot, input real channel_khz,
                             input string label, output bit finished);
        real started;
        hold_mv = vtune_mv;
        freq_scale = scale;
        vco_slot = slot;
        target = target_for(channel_khz);
        wake_vco(0.0, 0.5);
        @(negedge clk);
        started = $realtime;
        pulse_start(1'b1);
        wait_done(label, 1'b1, finished);
        if (finished && ($realtime - started) / 1.0e3 > cal_max_us) cal_max_us = ($realtime - started) / 1.0e3;
        if (finished && err !== 1'b0 && !counting_missing) fail({label, ": err raised"});
        freq_scale = 1.0;
        vco_slot = 0;
        hold_mv = 900.0;
    endtask

    // One selection from the stored edges
    task automatic select(input real channel_khz, input string label);
        real started, taken_us;
        bit finished;
        target = target_for(channel_khz);
        @(negedge clk);
        started = $realtime;
        band_before = band;
        selecting = 1'b1;
        pulse_start(1'b0);
        wait_done(label, 1'b0, finished);
        selecting = 1'b0;
        if (!finished) return;
        taken_us = ($realtime - started) / 1.0e3;
        if (counting_missing) begin
            check_missing(channel_khz);
            return;
        end
        record_time(SELECT, taken_us);
        check_result(label, channel_khz);
    endtask

    // pd rises with the VCO stopping; hold, done and err must fall at once
    task automatic pd_rises(input string label);
        pd = 1'b1;
        running = 1'b0;
        #(1.0);
        checks++;
        if (hold !== 1'b0 || done !== 1'b0 || err !== 1'b0) fail({label, ": hold, done or err not cleared at once"});
    endtask

    // pd falls with start high and the VCO running 0.5 us later; the new run must pick right
    task automatic pd_falls(input real channel_khz, input string label);
        bit finished;
        pd = 1'b0;
        wake_vco(500.0, 0.5);
        await_hold(label);
        wait_done(label, 1'b0, finished);
        if (finished) check_result(label, channel_khz);
    endtask

    // A wake as the radio makes it: start raised while pd is high, the VCO running 0.6 us after pd falls;
    // the time from pd falling to done goes into the warm or the search figures
    task automatic pd_wake(input real channel_khz, input bit warm_expected, input string label);
        real released, taken_us;
        bit finished;
        pd = 1'b1;
        running = 1'b0;
        hold_mv = 900.0;
        target = target_for(channel_khz);
        @(negedge clk) start = 1'b1;
        #(500.0);
        @(negedge clk) pd = 1'b0;
        released = $realtime;
        band_before = band;
        selecting = warm_expected;
        wake_vco(VCO_WAKE_NS - CLK_PERIOD_NS, 0.5);
        await_hold(label);
        wait_done(label, 1'b0, finished);
        selecting = 1'b0;
        @(negedge clk) start = 1'b0;
        if (!finished) return;
        taken_us = ($realtime - released) / 1.0e3;
        if (warm_expected) begin
            record_time(PD_SELECT, taken_us);
        end else begin
            record_time(PD_SEARCH, taken_us);
        end
        check_result(label, channel_khz);
    endtask

    task automatic reset_pulse();
        @(negedge clk) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    function automatic real channel(input int index);
        return 2380000.0 + 2000.0 * index;
    endfunction

    // Selection of every channel after a calibration at vtune_mv, with the counted frequency off by scale
    task automatic drift_case(input real vtune_mv, input real scale, input int slot, input string label);
        bit finished;
        calibrate(vtune_mv, scale, slot, 2440000.0, {label, ": calibration"}, finished);
        for (int index = 0; index <= 62; index++)
            select(channel(index), $sformatf("%s, channel %0.0f kHz", label, channel(index)));
    endtask

    // clk held still for stop_ns at offset_cycles into a window of a search (or a calibration)
    task automatic clock_stop(input bit calibration, input int window_index, input int offset_cycles,
                              input real stop_ns, input string label);
        bit finished;
        hold_mv = 900.0;
        target = target_for(2440000.0);
        wake_vco(0.0, 0.25);
        @(negedge clk);
        pulse_start(calibration);
        for (int index = 0; index <= window_index; index++) begin
            @(posedge dut.window);
            if (index < window_index) @(negedge dut.window);
        end
        repeat (offset_cycles) @(negedge clk);
        clk_run = 1'b0;
        #(stop_ns);
        clk_run = 1'b1;
        wait_done(label, calibration, finished);
        checks++;
        if (finished && err !== 1'b1) fail({label, ": no err"});
    endtask

    task automatic corner_cases();
        bit finished;
        logic [1:0] kept;
        real kept_channel_khz[2] = '{2380000.0, 2504000.0};
        real stop_ns;
        int window_index, offset_cycles;
        int stop_seed = 7;

        // Every channel, vtune held 20 mV either side, three fdiv phases
        for (int index = 0; index <= 62; index++)
            for (int hold_index = 0; hold_index < 2; hold_index++)
                for (int phase_index = 0; phase_index < 3; phase_index++)
                    search(channel(index), hold_index ? 920.0 : 880.0, phase_index / 3.0, 0.0,
                           $sformatf("channel %0.0f kHz, vtune %0d mV, phase %0d/3", channel(index),
                                     hold_index ? 920 : 880, phase_index));

        // Late wake: the VCO runs only after the slowest wake
        search(2440000.0, 900.0, 0.5, SLOWEST_WAKE_NS, "late wake");

        // Late start, long after the VCO settled
        hold_mv = 900.0;
        wake_vco(0.0, 0.0);
        #(20000.0);
        target = target_for(2490000.0);
        pulse_start(1'b0);
        wait_done("late start", 1'b0, finished);
        if (finished) check_result("late start", 2490000.0);

        // Targets that no code reaches
        search(2200000.0, 900.0, 0.0, 0.0, "target 2.20 GHz");
        search(2700000.0, 900.0, 0.0, 0.0, "target 2.70 GHz");

        // No fdiv at all
        running = 1'b0;
        target = target_for(2440000.0);
        pulse_start(1'b0);
        wait_done("fdiv absent", 1'b0, finished);
        checks++;
        if (finished && err !== 1'b1) fail("fdiv absent: no err");

        // fdiv stops inside the first window
        wake_vco(0.0, 0.0);
        pulse_start(1'b0);
        #((dut.DELAY + 20) * CLK_PERIOD_NS);
        running = 1'b0;
        wait_done("fdiv stops", 1'b0, finished);
        checks++;
        if (finished && err !== 1'b1) fail("fdiv stops: no err");

        // A start pulse while pd is high is ignored
        pd = 1'b1;
        pulse_start(1'b0);
        repeat (4) @(negedge clk);
        checks++;
        if (hold !== 1'b0) fail("start taken while pd high");
        pd = 1'b0;
        repeat (4) @(negedge clk);
        if (hold !== 1'b0) fail("start pulse while pd high ran a search after pd fell");

        // pd pulse inside the first window aborts at once, and the next start begins afresh
        wake_vco(0.0, 0.25);
        target = target_for(2440000.0);
        pulse_start(1'b0);
        #((dut.DELAY + 30) * CLK_PERIOD_NS);
        pd_rises("pd pulse");
        #(100.0);
        pd = 1'b0;
        search(2440000.0, 900.0, 0.75, SLOWEST_WAKE_NS, "search after pd pulse");

        // Start held high across a pd pulse inside a search: a new search runs after pd falls
        hold_mv = 900.0;
        target = target_for(2416000.0);
        wake_vco(0.0, 0.5);
        @(negedge clk) start = 1'b1;
        #((dut.DELAY + 30) * CLK_PERIOD_NS);
        pd_rises("start held across pd");
        #(1000.0);
        pd_falls(2416000.0, "start held across pd");

        // ... and a pd pulse after done, with start still high, clears done and runs again
        pd_rises("pd after done");
        target = target_for(2482000.0);
        #(1000.0);
        pd_falls(2482000.0, "start held across pd after done");
        @(negedge clk) start = 1'b0;

        // Start raised while pd is high runs a search after pd falls
        pd = 1'b1;
        running = 1'b0;
        target = target_for(2394000.0);
        @(negedge clk) start = 1'b1;
        #(1000.0);
        pd_falls(2394000.0, "start raised while pd high");
        @(negedge clk) start = 1'b0;

        // clk stopped for 0.1 to 80 us inside a window of a search
        for (int index = 0; index < CLOCK_STOPS; index++) begin
            stop_ns = 100.0 * (800.0 ** ($dist_uniform(stop_seed, 0, 1000) / 1000.0));
            window_index = $dist_uniform(stop_seed, 0, 1);
            offset_cycles = $dist_uniform(stop_seed, 0, dut.WINDOW - 4);
            clock_stop(1'b0, window_index, offset_cycles, stop_ns,
                       $sformatf("clk stopped %0.2f us in window %0d at cycle %0d", stop_ns / 1.0e3,
                                 window_index, offset_cycles));
        end

        // Every channel from pd falling, with nothing stored
        for (int index = 0; index <= 62; index++)
            pd_wake(channel(index), 1'b0, $sformatf("wake from pd, search, channel %0.0f kHz", channel(index)));

        // Calibration, then every channel from the stored edges, by a start and from pd falling
        calibrate(900.0, 1.0, 0, 2440000.0, "calibration", finished);
        checks++;
        if (finished && !reaches(band, 2440000.0)) fail("calibration: its own pick does not reach 2.44 GHz");
        for (int index = 0; index <= 62; index++)
            select(channel(index), $sformatf("selection, channel %0.0f kHz", channel(index)));
        for (int index = 0; index <= 62; index++)
            pd_wake(channel(index), 1'b1, $sformatf("wake from pd, selection, channel %0.0f kHz", channel(index)));
        select(2200000.0, "selection, target 2.20 GHz");
        select(2700000.0, "selection, target 2.70 GHz");

        // pd clears done with clk still, and keeps band and the stored edges
        foreach (kept_channel_khz[index]) begin
            select(kept_channel_khz[index], "selection before pd");
            kept = band;
            clk_run = 1'b0;
            pd_rises("pd with clk still");
            #(2000.0);
            clk_run = 1'b1;
            repeat (4) @(negedge clk);
            if (band !== kept) fail("pd: band not kept");
            pd = 1'b0;
            repeat (4) @(negedge clk);
            if (band !== kept) fail("pd: band not kept after pd fell");
            select(kept_channel_khz[index], "selection after pd");
        end

        // Drift between calibration and selection, with 20 mV of hold error either side
        drift_case(880.0, 1.0 + DRIFT, 0, "drift +0.36 %, vtune 880 mV");
        drift_case(920.0, 1.0 + DRIFT, 0, "drift +0.36 %, vtune 920 mV");
        drift_case(880.0, 1.0 - DRIFT, 0, "drift -0.36 %, vtune 880 mV");
        drift_case(920.0, 1.0 - DRIFT, 0, "drift -0.36 %, vtune 920 mV");

        // A calibration cut short by a clk stop, fdiv absence or pd stores nothing
        for (int index = 0; index < CAL_CLOCK_STOPS; index++) begin
            stop_ns = 100.0 * (800.0 ** ($dist_uniform(stop_seed, 0, 1000) / 1000.0));
            window_index = $dist_uniform(stop_seed, 0, 3);
            offset_cycles = $dist_uniform(stop_seed, 0, dut.CAL_WINDOW - 4);
            clock_stop(1'b1, window_index, offset_cycles, stop_ns,
                       $sformatf("calibration, clk stopped %0.2f us in window %0d at cycle %0d",
                                 stop_ns / 1.0e3, window_index, offset_cycles));
            search(2440000.0, 900.0, 0.0, 0.0, "search after a calibration cut short by clk");
        end
        running = 1'b0;
        target = target_for(2440000.0);
        pulse_start(1'b1);
        wait_done("calibration, fdiv absent", 1'b1, finished);
        checks++;
        if (finished && err !== 1'b1) fail("calibration, fdiv absent: no err");
        search(2460000.0, 900.0, 0.0, 0.0, "search after a calibration without fdiv");
        wake_vco(0.0, 0.0);
        pulse_start(1'b1);
        #((dut.DELAY + 2 * dut.CAL_WINDOW) * CLK_PERIOD_NS);
        pd = 1'b1;
        #(1000.0);
        pd = 1'b0;
        search(2400000.0, 900.0, 0.0, 0.0, "search after a calibration cut short by pd");

        // fdiv so fast that the counter wraps within a calibration window, while clk runs on
        hold_mv = 900.0;
        freq_scale = WRAP_SCALE;
        wake_vco(0.0, 0.0);
        target = target_for(2440000.0);
        pulse_start(1'b1);
        wait_done("calibration, counter wrap", 1'b1, finished);
        checks++;
        if (finished && err !== 1'b1) fail("calibration, counter wrap: no err");
        freq_scale = 1.0;
        search(2420000.0, 900.0, 0.0, 0.0, "search after a calibration whose counter wrapped");

        // Reset clears the stored edges: after a calibration far off the VCO, every start searches at wake
        calibrate(900.0, 1.0 + RESET_OFFSET, 0, 2480000.0, "calibration before reset", finished);
        reset_pulse();
        for (int index = 0; index <= 62; index++)
            search(channel(index), 900.0, 0.5, 0.0, $sformatf("search after reset, channel %0.0f kHz", channel(index)));

        // 1 % of fdiv edges missing, counted as a figure: searches at wake, then selections after a calibration
        reset_pulse();
        missing_per_mille = MISSING_PER_MILLE;
        counting_missing = 1'b1;
        for (int index = 0; index <= 62; index++)
            for (int hold_index = 0; hold_index < 2; hold_index++)
                search(channel(index), hold_index ? 920.0 : 880.0, 0.5, 0.0, "missing edges, search");
        calibrate(900.0, 1.0, 0, 2440000.0, "missing edges, calibration", finished);
        for (int index = 0; index <= 62; index++)
                select(channel(index), "missing edges, selection");
        missing_per_mille = 0;
        counting_missing = 1'b0;
    endtask

    task automatic drift_cases();
        drift_case(880.0, 1.0, 1, "calibration table, vtune 880 mV");
        drift_case(920.0, 1.0, 1, "calibration table, vtune 920 mV");
    endtask

    // A case that waits for an edge that never comes ends the run without a verdict
    initial begin
        #(TIME_LIMIT_NS);
        $display("ERROR the bench ran past %0.0f us of simulated time", TIME_LIMIT_NS / 1.0e3);
        $finish(1);
    end

    initial begin
        string table_path, cal_table_path;
        bit drift_only;

        rst_n = 1'b0;
        if (!$value$plusargs("table=%s", table_path)) begin
            $display("ERROR no +table=FILE");
            $finish(1);
        end
        if (!$value$plusargs("corner=%s", corner)) corner = table_path;
        load_table(0, table_path);
        drift_only = $value$plusargs("cal_table=%s", cal_table_path);
        if (drift_only) load_table(1, cal_table_path);
        hold_mv = 899.0;
        #1 hold_mv = 900.0;

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        if (hold !== 1'b0 || done !== 1'b0 || err !== 1'b0) fail("outputs after reset");

        if (drift_only) drift_cases();
        else corner_cases();

        if (band_moves > 0) fail($sformatf("band moved %0d times during warm selections", band_moves));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("calibration_us = %0.3f", cal_max_us);
        for (int kind = 0; kind < 4; kind++) begin
            $display("%s_count = %0d", timing_name[kind], timed[kind]);
            $display("%s_us = %0.3f", timing_name[kind], longest_us[kind]);
            $display("%s_mean_us = %0.3f", timing_name[kind], timed[kind] ? total_us[kind] / timed[kind] : 0.0);
        end
        $display("missing_edge_wrong = %0d", missing_wrong);
        $display("missing_edge_flagged = %0d", missing_flagged);
        $display("missing_edge_cases = %0d", missing_cases);
        $finish(0);
    end

endmodule
