// Reset test of band_search: every output must be known from reset onwards, with fdiv flat and running
`timescale 1ns / 1ps

module band_search_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic cal = 1'b0;
    logic pd = 1'b0;
    logic fdiv = 1'b0;
    logic [14:0] target = 15'd18800;
    logic [1:0] band;
    logic hold, done, err;

    band_search dut (.*);

    always #15.625 clk = ~clk;

    logic fdiv_running = 1'b0;
    always #3.3 if (fdiv_running) fdiv = ~fdiv;

    int unknown_outputs = 0;
    int checks = 0;

    // Unknown bits are counted with a reduction, because $isunknown on a concatenation misreads
    task automatic check(input string when_checked);
        logic [4:0] outputs;
        outputs = {band, hold, done, err};
        checks++;
        if (^outputs === 1'bx) begin
            for (int bit_index = 0; bit_index < 5; bit_index++)
                if (^outputs[bit_index] === 1'bx)
                    unknown_outputs++;
            $display("UNKNOWN %s: band %b hold %b done %b err %b", when_checked, band, hold, done, err);
        end
    endtask

    task automatic start_run(input bit calibration, input int cycles, input string label);
        @(negedge clk) begin
            start = 1'b1;
            cal = calibration;
        end
        @(negedge clk) start = 1'b0;
        repeat (cycles) @(negedge clk) check(label);
    endtask

    task automatic pd_abort(input string label);
        pd = 1'b1;
        repeat (4) @(negedge clk) check(label);
        pd = 1'b0;
    endtask

    initial begin
        rst_n = 1'b0;
        #1;
        check("reset asserted, no clock edge yet");

        // Reset with clk running and fdiv flat
        repeat (3) @(negedge clk) check("in reset, fdiv flat");
        rst_n = 1'b1;
        repeat (8) @(negedge clk) check("after reset, fdiv flat");

        // Reset again with fdiv running
        rst_n = 1'b0;
        fdiv_running = 1'b1;
        repeat (3) @(negedge clk) check("in reset, fdiv running");
        rst_n = 1'b1;
        repeat (8) @(negedge clk) check("after reset, fdiv running");

        // A search start and a pd abort right after reset
        start_run(1'b0, 60, "searching");
        pd_abort("pd abort");

        // A calibration start, a pd abort, and a start with cal low on an empty store
        repeat (4) @(negedge clk) check("after pd");
        start_run(1'b1, 120, "calibrating");
        pd_abort("pd abort of a calibration");
        repeat (4) @(negedge clk) check("after pd");
        start_run(1'b0, 60, "searching on an empty store");

        if (checks == 0) begin
            $display("ERROR no check made");
            $finish(1);
        end
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
