`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 5.0;
    localparam int REPORT_LIMIT = 40;

    // every input starts unknown
    logic       clk = 1'b0;
    logic       rst_n;
    logic       run;
    logic       tap_we;
    logic [4:0] tap_addr;
    logic [6:0] tap_data;
    logic [6:0] code_a, code_b;
    logic       sel_a, sel_b, rst0, rst1, rd0, rd1, out_valid;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer failures = 0;
    integer samples = 0;
    bit     checking = 1'b0;
    integer seed = 5;

    task automatic check_known(input string when);
        logic [20:0] outputs;
        outputs = {code_a, code_b, sel_a, sel_b, rst0, rst1, rd0, rd1, out_valid};
        samples = samples + 1;
        if ($isunknown(outputs)) begin
            failures = failures + 1;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %0.3f ns (%s): code_a %b code_b %b sel %b%b rst %b%b rd %b%b out_valid %b", $realtime,
                         when, code_a, code_b, sel_a, sel_b, rst0, rst1, rd0, rd1, out_valid);
        end
    endtask

    // from the reset onward, every half cycle
    always @(clk) begin
        #(PERIOD / 4);
        if (checking)
            check_known(clk ? "high" : "low");
    end

    task automatic scramble_inputs;
        @(negedge clk);
        run      = $random(seed);
        tap_we   = $random(seed);
        tap_addr = $random(seed);
        tap_data = $random(seed);
    endtask

    task automatic write_all;
        for (int address = 0; address < 32; address++) begin
            @(negedge clk);
            tap_we   = 1'b1;
            tap_addr = address[4:0];
            tap_data = $random(seed);
        end
        @(negedge clk);
        tap_we = 1'b0;
    endtask

    initial begin
        // reset asserted while the other inputs are still unknown
        #(PERIOD * 2.2);
        rst_n = 1'b0;
        #(0.01);
        checking = 1'b1;
        check_known("reset asserted");
        repeat (3) @(negedge clk);

        // arbitrary inputs under reset
        repeat (8) scramble_inputs();

        // release with run low, then run after a full set of writes
        @(negedge clk);
        run    = 1'b0;
        tap_we = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        write_all();
        @(negedge clk);
        run = 1'b1;
        repeat (3 * 16 + 4) @(negedge clk);

        // reset again from arbitrary values in the middle of a window
        #(0.7);
        rst_n = 1'b0;
        #(0.01);
        check_known("reset asserted while running");
        repeat (8) scramble_inputs();
        @(negedge clk);
        run    = 1'b1;
        tap_we = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2 * 16 + 4) @(negedge clk);
        run = 1'b0;
        repeat (4) @(negedge clk);

        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
