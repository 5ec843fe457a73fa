`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       tap_we,
    input  logic [4:0] tap_addr,
    input  logic [6:0] tap_data,
    output logic [6:0] code_a,
    output logic [6:0] code_b,
    output logic       sel_a,
    output logic       sel_b,
    output logic       rst0,
    output logic       rst1,
    output logic       rd0,
    output logic       rd1,
    output logic       out_valid
);

    // tap memories on gated clocks
    logic [6:0] memory_a [16];
    logic [6:0] memory_b [16];
    logic       write_a, write_b;
    logic       clock_a, clock_b;

    assign write_a = tap_we & ~run & ~tap_addr[0];
    assign write_b = tap_we & ~run & tap_addr[0];

    clock_gate gate_a (.clk(clk), .enable(write_a), .gated_clk(clock_a));
    clock_gate gate_b (.clk(clk), .enable(write_b), .gated_clk(clock_b));

    always_ff @(posedge clock_a) memory_a[tap_addr[4:1]] <= tap_data;
    always_ff @(posedge clock_b) memory_b[tap_addr[4:1]] <= tap_data;

    // window state
    logic       running;
    logic       lead_in;
    logic [3:0] cycle;
    logic       set;
    logic       primed;
    logic [3:0] cycle_next;
    logic       set_next;
    logic       primed_next;

    always_comb begin
        if (lead_in) begin
            cycle_next  = 4'd0;
            set_next    = 1'b0;
            primed_next = 1'b0;
        end else begin
            cycle_next  = cycle + 4'd1;
            set_next    = set ^ (cycle == 4'd15);
            primed_next = primed | (cycle == 4'd15);
        end
    end

    // rising edge, dac b and cap control
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            lead_in   <= 1'b0;
            cycle     <= 4'd0;
            set       <= 1'b0;
            primed    <= 1'b0;
            code_b    <= 7'd0;
            sel_b     <= 1'b0;
            rst0      <= 1'b1;
            rst1      <= 1'b1;
            rd0       <= 1'b0;
            rd1       <= 1'b0;
            out_valid <= 1'b0;
        end else if (!run) begin
            running   <= 1'b0;
            lead_in   <= 1'b0;
            cycle     <= 4'd0;
            set       <= 1'b0;
            primed    <= 1'b0;
            code_b    <= 7'd0;
            sel_b     <= 1'b0;
            rst0      <= 1'b1;
            rst1      <= 1'b1;
            rd0       <= 1'b0;
            rd1       <= 1'b0;
            out_valid <= 1'b0;
        end else if (!running) begin
            running <= 1'b1;
            lead_in <= 1'b1;
            rst0    <= 1'b0;
            rst1    <= 1'b0;
        end else begin
            lead_in   <= 1'b0;
            cycle     <= cycle_next;
            set       <= set_next;
            primed    <= primed_next;
            code_b    <= memory_b[cycle_next];
            sel_b     <= set_next;
            rd0       <= primed_next & set_next & (cycle_next <= 4'd9);
            rd1       <= primed_next & ~set_next & (cycle_next <= 4'd9);
            out_valid <= primed_next & (cycle_next >= 4'd6) & (cycle_next <= 4'd9);
            rst0      <= set_next & (cycle_next >= 4'd10) & (cycle_next <= 4'd14);
            rst1      <= ~set_next & (cycle_next >= 4'd10) & (cycle_next <= 4'd14);
        end
    end

    // falling edge, next dac a tap
    logic [6:0] code_a_held;
    logic       sel_a_held;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_a_held <= 7'd0;
            sel_a_held  <= 1'b0;
        end else if (!running) begin
            code_a_held <= 7'd0;
            sel_a_held  <= 1'b0;
        end else if (lead_in) begin
            code_a_held <= memory_a[0];
            sel_a_held  <= 1'b0;
        end else begin
            code_a_held <= memory_a[cycle + 4'd1];
            sel_a_held  <= set ^ (cycle == 4'd15);
        end
    end

    // dac a goes idle on the same rising edge as the rest, not half a cycle later
    assign code_a = code_a_held & {7{running}};
    assign sel_a  = sel_a_held & running;

endmodule

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // enable is captured while clk is low, so gated_clk cannot glitch
    logic enable_held;

    always_latch begin
        if (!clk) enable_held = enable;
    end

    assign gated_clk = clk & enable_held;

endmodule
