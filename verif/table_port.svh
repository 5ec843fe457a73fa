// Port side of a bench that loads one whole table and runs, included inside its module: the
// sequencer's ports, the 200 MHz clock, the 32 words of the table and a task that releases reset,
// writes the words in address order and raises run. Inputs move on the falling edge, away from
// the sampling edge.

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       run = 1'b0;
    logic       tap_we = 1'b0;
    logic [4:0] tap_addr = 5'd0;
    logic [6:0] tap_data = 7'd0;
    logic [6:0] code_a, code_b;
    logic       sel_a, sel_b, rst0, rst1, rd0, rd1, out_valid;
    logic [6:0] words [32];

    sequencer dut (.*);

    always #2.5 clk = ~clk;

    task automatic write_table_and_run();
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (int index = 0; index < 32; index++) begin
            @(negedge clk);
            tap_we   = 1'b1;
            tap_addr = index[4:0];
            tap_data = words[index];
        end
        @(negedge clk);
        tap_we = 1'b0;
        run    = 1'b1;
    endtask
