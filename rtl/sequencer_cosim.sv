`timescale 1ns / 1ps

// ivlng maps the first node of each d_cosim vector to the leftmost bit, so both
// vectors are declared ascending and bit n is node n of the instance line
module sequencer_cosim (
    input  wire [0:15] in_bits,
    output wire [0:20] out_bits
);

    sequencer core (
        .clk      (in_bits[0]),
        .rst_n    (in_bits[1]),
        .run      (in_bits[2]),
        .tap_we   (in_bits[3]),
        .tap_addr ({in_bits[8], in_bits[7], in_bits[6], in_bits[5], in_bits[4]}),
        .tap_data ({in_bits[15], in_bits[14], in_bits[13], in_bits[12], in_bits[11], in_bits[10], in_bits[9]}),
        .code_a   ({out_bits[6], out_bits[5], out_bits[4], out_bits[3], out_bits[2], out_bits[1], out_bits[0]}),
        .code_b   ({out_bits[13], out_bits[12], out_bits[11], out_bits[10], out_bits[9], out_bits[8], out_bits[7]}),
        .sel_a    (out_bits[14]),
        .sel_b    (out_bits[15]),
        .rst0     (out_bits[16]),
        .rst1     (out_bits[17]),
        .rd0      (out_bits[18]),
        .rd1      (out_bits[19]),
        .out_valid(out_bits[20])
    );

    // bench preload: a run folder holding memory_a.hex and memory_b.hex starts with
    // the tap memories filled, so a window run need not write them through the port
    integer handle;

    initial begin
        handle = $fopen("memory_a.hex", "r");
        if (handle != 0) begin
            $fclose(handle);
            $readmemh("memory_a.hex", core.memory_a);
            $readmemh("memory_b.hex", core.memory_b);
        end
    end

endmodule
