`timescale 1ns / 1ps

module scanner_model #(parameter int TONES = 1) (
    input logic       clk,
    input logic [6:0] code_a,
    input logic [6:0] code_b,
    input logic       sel_a,
    input logic       sel_b,
    input logic       rst0,
    input logic       rst1,
    input logic       rd0,
    input logic       rd1,
    input logic       out_valid
);

    localparam real PI = 3.14159265358979323846;

    // block parameters, from the simulations of one corner
    real t_pulse [2];
    real t_delay [2];
    real g_straight [2][6];
    real g_crossed [2][6];
    real c1 [2][6];
    real c_set [2];
    real c_line [2];
    real r_series;
    real readout_gain;

    // optional per-code factors on a dac's conductance, from a mismatch sample
    real code_scale [2][64];

    // tone bank, and each cap set's differential voltage for a unit cosine and sine input
    real frequency [TONES];
    real set_cos [2][TONES];
    real set_sin [2][TONES];
    real line_cos [2][TONES];
    real line_sin [2][TONES];
    integer line_set [2];

    // held output
    real    held_cos [TONES];
    real    held_sin [TONES];
    integer held_count;
    integer held_set;
    event   held;

    // parameter file
    function void load_parameters(input string path);
        integer handle, status, found;
        string  name, line;
        real    value;

        found = 0;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: parameter file %s cannot be read", path);
        while (!$feof(handle)) begin
            status = $fgets(line, handle);
            if (status == 0 || line.len() < 3 || line[0] == "#") continue;
            status = $sscanf(line, "%s %f", name, value);
            if (status != 2) $fatal(1, "model: cannot read '%s' in %s", line, path);
            status = assign_parameter(name, value);
            if (status == 0) $fatal(1, "model: unknown parameter '%s' in %s", name, path);
            if (status == 1) found = found + 1;
        end
        $fclose(handle);
        if (found != 46) $fatal(1, "model: %0d of 46 parameters found in %s", found, path);
    endfunction

    function integer assign_parameter(input string name, input real value);
        string  letter, key;
        integer dac, branch, magnitude;

        for (dac = 0; dac < 2; dac++) begin
            letter = dac ? "b" : "a";
            key = {"t_pulse_", letter};
            if (name == key) begin t_pulse[dac] = value; return 1; end
            key = {"t_delay_", letter};
            if (name == key) begin t_delay[dac] = value; return 1; end
            key = {"c_line_", letter};
            if (name == key) begin c_line[dac] = value; return 1; end
            key = $sformatf("c_set%0d", dac);
            if (name == key) begin c_set[dac] = value; return 1; end
            for (branch = 0; branch < 6; branch++) begin
                key = $sformatf("g_%s_s%0d", letter, branch);
                if (name == key) begin g_straight[dac][branch] = value; return 1; end
                key = $sformatf("g_%s_x%0d", letter, branch);
                if (name == key) begin g_crossed[dac][branch] = value; return 1; end
                key = $sformatf("c1_%s%0d", letter, branch);
                if (name == key) begin c1[dac][branch] = value; return 1; end
            end
        end
        for (dac = 0; dac < 2; dac++) begin
            for (magnitude = 1; magnitude < 64; magnitude++) begin
                key = $sformatf("scale_%s%0d", dac ? "b" : "a", magnitude);
                if (name == key) begin code_scale[dac][magnitude] = value; return 2; end
            end
        end
        if (name == "r_series") begin r_series = value; return 1; end
        if (name == "readout_gain") begin readout_gain = value; return 1; end
        return 0;
    endfunction

    function void load_tones(input string path);
        integer handle, status, count;
        real    value;

        count = 0;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: tone file %s cannot be read", path);
        while (count <= TONES) begin
            status = $fscanf(handle, "%f", value);
            if (status != 1) break;
            if (count < TONES) frequency[count] = value;
            count = count + 1;
        end
        $fclose(handle);
        if (count != TONES) $fatal(1, "model: %0d tones in %s, built for %0d", count, path, TONES);
    endfunction

    initial begin
        string path;

        for (int dac = 0; dac < 2; dac++)
            for (int code = 0; code < 64; code++)
                code_scale[dac][code] = 1.0;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: +model_params=FILE is missing");
        load_parameters(path);
        if (!$value$plusargs("model_tones=%s", path)) $fatal(1, "model: +model_tones=FILE is missing");
        load_tones(path);
        for (int tone = 0; tone < TONES; tone++) begin
            set_cos[0][tone] = 0.0;
            set_sin[0][tone] = 0.0;
            set_cos[1][tone] = 0.0;
            set_sin[1][tone] = 0.0;
            line_cos[0][tone] = 0.0;
            line_sin[0][tone] = 0.0;
            line_cos[1][tone] = 0.0;
            line_sin[1][tone] = 0.0;
        end
        line_set[0] = 0;
        line_set[1] = 0;
        held_count = 0;
        held_set = -1;
    end

    // output lines: each dac's line sits on the cap set that its select names and carries that
    // set's voltage to the other set when the select moves
    function real group_capacitance(input int set);
        group_capacitance = c_set[set];
        if (line_set[0] == set) group_capacitance += c_line[0];
        if (line_set[1] == set) group_capacitance += c_line[1];
    endfunction

    task automatic move_line(input int dac, input int set);
        real alone, joined;

        if (line_set[dac] == set) return;
        alone = group_capacitance(set);
        joined = alone + c_line[dac];

        // the driver resets the line to vcm between the selects, so the line brings no signal and
        // only dilutes the set
        for (int tone = 0; tone < TONES; tone++) begin
            set_cos[set][tone] = alone * set_cos[set][tone] / joined;
            set_sin[set][tone] = alone * set_sin[set][tone] / joined;
            line_cos[dac][tone] = 0.0;
            line_sin[dac][tone] = 0.0;
        end
        line_set[dac] = set;
    endtask

    task automatic follow_lines(input int set);
        for (int dac = 0; dac < 2; dac++) begin
            if (line_set[dac] == set) begin
                for (int tone = 0; tone < TONES; tone++) begin
                    line_cos[dac][tone] = set_cos[set][tone];
                    line_sin[dac][tone] = set_sin[set][tone];
                end
            end
        end
    endtask

    // one switch pulse of one dac onto the cap set and lines that it reaches
    //   C1 share   v' = (C v + C1 s x(t0)) / (C + C1), as the off time left C1 at the input
    //   settling   a = t_pulse G / ((1 + G r_series) (C + C1)), lambda = a / t_pulse
    //              v_end = exp(-a) v' + s lambda integral of exp(-lambda (t_stop - u)) x(u) du
    //   tone       the integral of exp(j omega u) is exp(j omega t0) (exp(j omega t_pulse) - exp(-a)) / (lambda + j omega)
    task automatic pulse(input int dac, input logic [6:0] code, input int set, input real start);
        real conductance, junction, capacitance, total, a, lambda, decay, sign, omega;
        real start_cos, start_sin, shared_cos, shared_sin, rise_cos, rise_sin, drive_cos, drive_sin, scale;

        move_line(dac, set);
        conductance = 0.0;
        junction = 0.0;
        for (int branch = 0; branch < 6; branch++) begin
            if (code[branch]) begin
                conductance += code[6] ? g_crossed[dac][branch] : g_straight[dac][branch];
                junction += c1[dac][branch];
            end
        end
        if (conductance == 0.0) return;
        conductance *= code_scale[dac][code[5:0]];

        capacitance = group_capacitance(set);
        total = capacitance + junction;
        a = t_pulse[dac] * conductance / ((1.0 + conductance * r_series) * total);
        lambda = a / t_pulse[dac];
        decay = $exp(-a);
        sign = code[6] ? -1.0 : 1.0;

        for (int tone = 0; tone < TONES; tone++) begin
            omega = 2.0 * PI * frequency[tone];
            start_cos = $cos(omega * start);
            start_sin = $sin(omega * start);

            // c1 share
            shared_cos = (capacitance * set_cos[set][tone] + junction * sign * start_cos) / total;
            shared_sin = (capacitance * set_sin[set][tone] + junction * sign * start_sin) / total;

            // settling toward the input
            scale = lambda / (lambda * lambda + omega * omega);
            rise_cos = scale * (lambda * ($cos(omega * t_pulse[dac]) - decay) + omega * $sin(omega * t_pulse[dac]));
            rise_sin = scale * (lambda * $sin(omega * t_pulse[dac]) - omega * ($cos(omega * t_pulse[dac]) - decay));
            drive_cos = start_cos * rise_cos - start_sin * rise_sin;
            drive_sin = start_cos * rise_sin + start_sin * rise_cos;
            set_cos[set][tone] = decay * shared_cos + sign * drive_cos;
            set_sin[set][tone] = decay * shared_sin + sign * drive_sin;
        end
        follow_lines(set);
    endtask

    task automatic clear(input int set);
        for (int tone = 0; tone < TONES; tone++) begin
            set_cos[set][tone] = 0.0;
            set_sin[set][tone] = 0.0;
        end
        follow_lines(set);
    endtask

    // the drivers latch code and select while the other dac's phase is high, so each dac
    // takes them at the clock edge that starts its own half period
    always @(posedge clk) begin
        if (rst0) clear(0);
        if (rst1) clear(1);
        pulse(0, code_a, sel_a, 1e-9 * $realtime + t_delay[0]);
    end

    always @(negedge clk) begin
        if (rst0) clear(0);
        if (rst1) clear(1);
        pulse(1, code_b, sel_b, 1e-9 * $realtime + t_delay[1]);
    end

    // read-out
    always @(posedge out_valid) begin
        held_set = rd1 ? 1 : 0;
        if (rd0 == rd1) $display("model: out_valid with rd0 = %b and rd1 = %b", rd0, rd1);
        for (int tone = 0; tone < TONES; tone++) begin
            held_cos[tone] = readout_gain * set_cos[held_set][tone];
            held_sin[tone] = readout_gain * set_sin[held_set][tone];
        end
        held_count = held_count + 1;
        -> held;
    end

endmodule
