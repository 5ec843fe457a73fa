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
    // cycle_next is the cycle that the next rising edge starts, registered so that each memory
    // read starts from a register, and select_a marks the one after it (one-hot)
    logic        running;
    logic        start_cycle;
    logic [3:0]  cycle_next;
    logic [15:0] select_a;
    logic        set;
    logic        primed;
    logic        set_next;
    logic        primed_next;
    logic        window_end;

    assign window_end = cycle_next == 4'd0;

    always_comb begin
        if (start_cycle) begin
            set_next    = 1'b0;
            primed_next = 1'b0;
        end else begin
            set_next    = set ^ window_end;
            primed_next = primed | window_end;
        end
    end

    // rising edge, dac b and cap control
    // sel_b_ahead is the set of dac b's pulse in the cycle after the one this edge starts, so
    // that the falling edge only copies it
    logic sel_b_ahead;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running     <= 1'b0;
            start_cycle <= 1'b0;
            cycle_next  <= 4'd0;
            select_a    <= 16'd1;
            set         <= 1'b0;
            primed      <= 1'b0;
            code_b      <= 7'd0;
            sel_a       <= 1'b0;
            sel_b_ahead <= 1'b0;
            rst0        <= 1'b1;
            rst1        <= 1'b1;
            rd0         <= 1'b0;
            rd1         <= 1'b0;
            out_valid   <= 1'b0;
        end else if (!run) begin
            running     <= 1'b0;
            start_cycle <= 1'b0;
            cycle_next  <= 4'd0;
            select_a    <= 16'd1;
            set         <= 1'b0;
            primed      <= 1'b0;
            code_b      <= 7'd0;
            sel_a       <= 1'b0;
            sel_b_ahead <= 1'b0;
            rst0        <= 1'b1;
            rst1        <= 1'b1;
            rd0         <= 1'b0;
            rd1         <= 1'b0;
            out_valid   <= 1'b0;
        end else if (!running) begin
            running     <= 1'b1;
            start_cycle <= 1'b1;
            select_a    <= 16'd2;
            sel_a       <= 1'b0;
            sel_b_ahead <= 1'b0;
            rst0        <= 1'b0;
            rst1        <= 1'b0;
        end else begin
            start_cycle <= 1'b0;
            cycle_next  <= cycle_next + 4'd1;
            select_a    <= {select_a[14:0], select_a[15]};
            set         <= set_next;
            primed      <= primed_next;
            code_b      <= memory_b[cycle_next];
            sel_a       <= set_next ^ select_a[0];
            sel_b_ahead <= set_next ^ (cycle_next == 4'd15);
            rd0         <= primed_next & set_next & (cycle_next <= 4'd9);
            rd1         <= primed_next & ~set_next & (cycle_next <= 4'd9);
            out_valid   <= primed_next & (cycle_next >= 4'd6) & (cycle_next <= 4'd9);
            rst0        <= set_next & (cycle_next >= 4'd10) & (cycle_next <= 4'd14);
            rst1        <= ~set_next & (cycle_next >= 4'd10) & (cycle_next <= 4'd14);
        end
    end

    // next dac a tap, read half a cycle early
    // the memories' gated clocks arrive late, so each half of memory a is read as an and-or of
    // its words and registered apart, and the falling edge takes their or. select_a marks word 0
    // while idle, so the start-cycle edge reads tap 0.
    logic [6:0] read_low, read_high;
    logic [6:0] word_low, word_high;

    always_comb begin
        word_low  = 7'd0;
        word_high = 7'd0;
        for (int word = 0; word < 8; word++) begin
            word_low  = word_low | (memory_a[word] & {7{select_a[word]}});
            word_high = word_high | (memory_a[word + 8] & {7{select_a[word + 8]}});
        end
    end

    always_ff @(posedge clk) begin
        read_low  <= word_low;
        read_high <= word_high;
    end

    // falling edge, dac a's code and dac b's select
    // each select leaves half a cycle before its latch in the rz_driver opens, because the
    // driver's break, line reset and make must all end before the dac's own pulse. running clears
    // these registers asynchronously, so that they go idle on the rising edge that stops the run
    // with no gate between the registers and the outputs. rst_n reaches them through running.
    always_ff @(negedge clk or negedge running) begin
        if (!running) begin
            code_a <= 7'd0;
            sel_b  <= 1'b0;
        end else begin
            code_a <= read_low | read_high;
            sel_b  <= sel_b_ahead;
        end
    end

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
