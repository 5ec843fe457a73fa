`timescale 1ns / 1ps

// write-then-run workload of the power estimate: 32 writes, then three windows
module sequencer_workload;

`include "table_port.svh"

    initial begin
        $readmemh(`WORDS, words);
        $dumpfile(`VCD);
        write_table_and_run();
        // activity is recorded over the running windows only
        @(negedge clk);
        $dumpvars(0, dut);
        repeat (48) @(negedge clk);
        $dumpoff;
        $finish;
    end

endmodule
