`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 5.0;
    localparam int TAPS = 32;
    localparam int WINDOW = 16;
    localparam int REPORT_LIMIT = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       run = 1'b0;
    logic       tap_we = 1'b0;
    logic [4:0] tap_addr = 5'd0;
    logic [6:0] tap_data = 7'd0;
    logic [6:0] code_a, code_b;
    logic       sel_a, sel_b, rst0, rst1, rd0, rd1, out_valid;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer failures = 0;
    integer samples = 0;
    integer reports = 0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (reports < REPORT_LIMIT)
            $display("FAIL %0.3f ns: %s", $realtime, message);
        else if (reports == REPORT_LIMIT)
            $display("further failures are counted but not printed");
        reports = reports + 1;
    endtask

    // expected memory contents and run position
    // since_run counts rising edges from the one that first samples run high (the start-cycle edge);
    // it is -1 while idle or in reset
    logic [6:0] memory [TAPS];
    integer     since_run = -1;
    realtime    window_start [2];

    initial for (int tap = 0; tap < TAPS; tap++) memory[tap] = 7'd0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            since_run = -1;
        end else begin
            if (tap_we && !run)
                memory[tap_addr] = tap_data;
            if (!run)
                since_run = -1;
            else
                since_run = since_run + 1;
            if (since_run >= 1 && (since_run - 1) % WINDOW == 0)
                window_start[((since_run - 1) / WINDOW) % 2] = $realtime;
        end
    end

    // expected outputs of the half cycle in progress
    logic [6:0] expected_code_a, expected_code_b;
    logic       expected_sel_a, expected_sel_b;
    logic       expected_rst [2];
    logic       expected_rd [2];
    logic       expected_out_valid;

    task automatic predict(input bit high);
        integer cycle, window, step, resting;
        expected_code_a    = 7'd0;
        expected_code_b    = 7'd0;
        expected_sel_a     = 1'b0;
        expected_sel_b     = 1'b0;
        expected_rst[0]    = 1'b1;
        expected_rst[1]    = 1'b1;
        expected_rd[0]     = 1'b0;
        expected_rd[1]     = 1'b0;
        expected_out_valid = 1'b0;
        if (!rst_n || since_run < 0)
            return;

        expected_rst[0] = 1'b0;
        expected_rst[1] = 1'b0;
        if (since_run == 0) begin
            // start cycle: dac a gets tap 0 for the first pulse of window 0
            if (!high)
                expected_code_a = memory[0];
            return;
        end

        // dac a plays tap 2 * step while clk is high, dac b tap 2 * step + 1 while it is low
        cycle  = since_run - 1;
        window = cycle / WINDOW;
        step   = cycle % WINDOW;
        // each select shows the set of its dac's next pulse from half a cycle before that pulse's
        // latch opens: sel_a from the rising edge, sel_b from the falling edge
        expected_code_b = memory[2 * step + 1];
        expected_sel_a  = ((cycle + 1) / WINDOW) % 2;
        if (high) begin
            expected_code_a = memory[2 * step];
            expected_sel_b  = window % 2;
        end else begin
            expected_code_a = memory[(2 * step + 2) % TAPS];
            expected_sel_b  = ((cycle + 1) / WINDOW) % 2;
        end

        // the set that rests in this window: read, then reset one cycle before its next window
        resting = 1 - window % 2;
        expected_rst[resting] = step >= 10 && step <= 14;
        if (window >= 1) begin
            expected_rd[resting] = step <= 9;
            expected_out_valid   = step >= 6 && step <= 9;
        end
    endtask

    task automatic compare_code(input string name, input logic [6:0] actual, input logic [6:0] expected);
        if (actual[5:0] !== expected[5:0])
            fail($sformatf("%s magnitude %0d (%b), expected %0d, since_run %0d", name, actual[5:0], actual[5:0],
                           expected[5:0], since_run));
        if (actual[6] !== expected[6])
            fail($sformatf("%s sign %b, expected %b, since_run %0d", name, actual[6], expected[6], since_run));
    endtask

    task automatic compare_bit(input string name, input logic actual, input logic expected);
        if (actual !== expected)
            fail($sformatf("%s = %b, expected %b, since_run %0d", name, actual, expected, since_run));
    endtask

    // complete-window monitor, from the outputs alone
    // streak counts the pulses in a row that each dac gave a set; a reset clears a set's record
    integer streak_a [2];
    integer streak_b [2];
    integer finished_a [2];
    integer finished_b [2];
    logic   last_out_valid = 1'b0;

    initial
        for (int set = 0; set < 2; set++) begin
            streak_a[set] = 0;
            streak_b[set] = 0;
            finished_a[set] = 0;
            finished_b[set] = 0;
        end

    // the select that a pulse uses is the one its driver latched in the half cycle before it
    logic   latched_sel_a = 1'bx;
    logic   latched_sel_b = 1'bx;

    task automatic watch_windows(input bit high);
        integer set, other;
        if (high && !$isunknown(latched_sel_a)) begin
            set = latched_sel_a;
            other = 1 - set;
            streak_a[set] = streak_a[set] + 1;
            if (streak_a[other] > 0)
                finished_a[other] = streak_a[other];
            streak_a[other] = 0;
        end
        if (!high && !$isunknown(latched_sel_b)) begin
            set = latched_sel_b;
            other = 1 - set;
            streak_b[set] = streak_b[set] + 1;
            if (streak_b[other] > 0)
                finished_b[other] = streak_b[other];
            streak_b[other] = 0;
        end
        if (high)
            latched_sel_b = sel_b;
        else
            latched_sel_a = sel_a;
        if (rst0 !== 1'b0) begin
            streak_a[0] = 0;
            streak_b[0] = 0;
            finished_a[0] = 0;
            finished_b[0] = 0;
        end
        if (rst1 !== 1'b0) begin
            streak_a[1] = 0;
            streak_b[1] = 0;
            finished_a[1] = 0;
            finished_b[1] = 0;
        end

        if (out_valid === 1'b1 && !(rd0 === 1'b1 ^ rd1 === 1'b1))
            fail($sformatf("out_valid high with rd0 = %b and rd1 = %b", rd0, rd1));
        if (out_valid === 1'b1 && last_out_valid !== 1'b1 && (rd0 === 1'b1 ^ rd1 === 1'b1)) begin
            set = rd1 === 1'b1;
            if (finished_a[set] < WINDOW || finished_b[set] < WINDOW || streak_a[set] != 0 || streak_b[set] != 0)
                fail($sformatf("out_valid marks set %0d after %0d dac a and %0d dac b pulses, still selected %0d/%0d",
                               set, finished_a[set], finished_b[set], streak_a[set], streak_b[set]));
        end
        last_out_valid = out_valid;
    endtask

    // every output in the middle of every half cycle
    always @(clk) begin
        #(PERIOD / 4);
        predict(clk);
        compare_code("code_a", code_a, expected_code_a);
        compare_code("code_b", code_b, expected_code_b);
        compare_bit("sel_a", sel_a, expected_sel_a);
        compare_bit("sel_b", sel_b, expected_sel_b);
        compare_bit("rst0", rst0, expected_rst[0]);
        compare_bit("rst1", rst1, expected_rst[1]);
        compare_bit("rd0", rd0, expected_rd[0]);
        compare_bit("rd1", rd1, expected_rd[1]);
        compare_bit("out_valid", out_valid, expected_out_valid);
        watch_windows(clk);
        samples = samples + 1;
    end

    // tap tables
    logic [6:0] table_words [TAPS];

    task automatic read_table(input string path);
        integer handle, tap, code, count, fields, position;
        string  line, text;
        logic   negative;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open tap table %s", path);
        count = 0;
        while ($fgets(line, handle) != 0) begin
            text = "";
            negative = 1'b0;
            for (position = 0; position < line.len(); position++) begin
                if (line[position] == "#")
                    break;
                if (line[position] == "-")
                    negative = 1'b1;
                text = {text, line.substr(position, position)};
            end
            fields = $sscanf(text, "%d %d", tap, code);
            if (fields <= 0)
                continue;
            if (fields != 2 || tap != count || code < -63 || code > 63)
                $fatal(1, "%s: expected 'tap code' for tap %0d, found '%s'", path, count, text);
            // '-0' keeps its sign bit
            table_words[count] = {negative, 6'(negative ? -code : code)};
            count = count + 1;
        end
        $fclose(handle);
        if (count != TAPS)
            $fatal(1, "%s: %0d taps, a table holds %0d", path, count, TAPS);
    endtask

    // port stimulus, changed on the falling edge away from the sampling edge
    task automatic write_word(input integer address, input logic [6:0] data);
        @(negedge clk);
        tap_we   = 1'b1;
        tap_addr = address[4:0];
        tap_data = data;
    endtask

    task automatic stop_writes;
        @(negedge clk);
        tap_we = 1'b0;
    endtask

    // order 0 ascending, 1 descending, 2 odd addresses first
    task automatic write_table(input integer order);
        integer index, address;
        for (index = 0; index < TAPS; index++) begin
            case (order)
                0: address = index;
                1: address = TAPS - 1 - index;
                default: address = index < TAPS / 2 ? 2 * index + 1 : 2 * (index - TAPS / 2);
            endcase
            write_word(address, table_words[address]);
        end
        stop_writes();
    endtask

    task automatic set_run(input logic value);
        @(negedge clk);
        run = value;
    endtask

    task automatic wait_cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    // a run of whole windows: run high, the start cycle, then the windows and one read-out
    task automatic run_windows(input integer windows);
        set_run(1'b1);
        wait_cycles(1 + windows * WINDOW + 10);
        set_run(1'b0);
        wait_cycles(2);
    endtask

    string  lowpass_path, bp60_path, bp150_path, extreme_path;
    integer seed = 20240611;

    // count cycles with run at the given level and random writes on the port
    task automatic random_cycles(input logic run_level, input integer count);
        integer index;
        for (index = 0; index < count; index++) begin
            @(negedge clk);
            run      = run_level;
            tap_we   = {$random(seed)} % 2;
            tap_addr = $random(seed);
            tap_data = $random(seed);
        end
    endtask

    task automatic random_phase(input integer rounds);
        integer round;
        for (round = 0; round < rounds; round++) begin
            random_cycles(1'b0, 1 + {$random(seed)} % 4);
            random_cycles(1'b1, 1 + {$random(seed)} % 60);
        end
        @(negedge clk);
        run    = 1'b0;
        tap_we = 1'b0;
        wait_cycles(2);
    endtask

    initial begin
        if (!$value$plusargs("lowpass=%s", lowpass_path) || !$value$plusargs("bp60=%s", bp60_path) ||
            !$value$plusargs("bp150=%s", bp150_path) || !$value$plusargs("extreme=%s", extreme_path))
            $fatal(1, "tap tables missing: +lowpass= +bp60= +bp150= +extreme=");

        // reset, idle outputs
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(2);

        // lowpass in address order, four windows
        read_table(lowpass_path);
        write_table(0);
        run_windows(4);

        // 60 MHz table from the top address, with a whole table of writes offered while running
        read_table(bp60_path);
        write_table(1);
        set_run(1'b1);
        wait_cycles(5);
        read_table(extreme_path);
        for (int index = 0; index < TAPS; index++)
            write_word(index, table_words[index]);
        stop_writes();
        wait_cycles(3 * WINDOW);
        set_run(1'b0);
        wait_cycles(2);

        // 150 MHz table, odd addresses first; stops inside windows and quick restarts
        read_table(bp150_path);
        write_table(2);
        set_run(1'b1);
        wait_cycles(1 + 2 * WINDOW + 5);
        set_run(1'b0);
        set_run(1'b1);
        wait_cycles(1 + WINDOW + 8);
        set_run(1'b0);
        wait_cycles(3);
        set_run(1'b1);
        set_run(1'b0);
        set_run(1'b1);
        wait_cycles(1 + 3 * WINDOW + 12);
        set_run(1'b0);
        wait_cycles(2);

        // extreme codes
        read_table(extreme_path);
        write_table(0);
        run_windows(3);

        // asynchronous reset in the middle of a window, run kept high through it
        set_run(1'b1);
        wait_cycles(1 + WINDOW + 7);
        #(1.1);
        rst_n = 1'b0;
        #(PERIOD * 2.3);
        rst_n = 1'b1;
        wait_cycles(2 * WINDOW + 10);
        set_run(1'b0);
        wait_cycles(2);

        // random writes, run lengths and restarts
        random_phase(60);

        wait_cycles(2);
`ifdef MODEL
        check_model_count();
`endif
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $finish;
    end

`ifdef MODEL
    // real-number model of the signal path on the same outputs
    localparam int TONES = `TONES;
    localparam int PARAMETERS = 46;

    scanner_model #(.TONES(TONES)) model (
        .clk, .code_a, .code_b, .sel_a, .sel_b, .rst0, .rst1, .rd0, .rd1, .out_valid
    );

    // parameter slots: pulse widths and delays, g by dac, switch and bit, c1 by dac and bit,
    // then c_set0, c_set1, c_line_a, c_line_b, r_series, readout_gain
    string  parameter_name [PARAMETERS];
    real    parameter_value [PARAMETERS];
    bit     parameter_seen [PARAMETERS];
    real    tone [TONES];
    integer held_expected = 0;
    real    held_tolerance = 1e-9;
    real    worst_error = 0.0;

    function automatic real conductance(input integer dac, input bit crossed, input integer bit_index);
        return parameter_value[4 + 12 * dac + 6 * crossed + bit_index];
    endfunction

    function automatic real branch_c1(input integer dac, input integer bit_index);
        return parameter_value[28 + 6 * dac + bit_index];
    endfunction

    task automatic read_model_files;
        string  path, line, text, name;
        integer handle, position, fields, slot, count;
        real    value;
        for (int dac = 0; dac < 2; dac++) begin
            parameter_name[dac]     = dac ? "t_pulse_b" : "t_pulse_a";
            parameter_name[2 + dac] = dac ? "t_delay_b" : "t_delay_a";
            for (int bit_index = 0; bit_index < 6; bit_index++) begin
                parameter_name[4 + 12 * dac + bit_index]     = $sformatf("g_%s_s%0d", dac ? "b" : "a", bit_index);
                parameter_name[4 + 12 * dac + 6 + bit_index] = $sformatf("g_%s_x%0d", dac ? "b" : "a", bit_index);
                parameter_name[28 + 6 * dac + bit_index]     = $sformatf("c1_%s%0d", dac ? "b" : "a", bit_index);
            end
        end
        parameter_name[40] = "c_set0";
        parameter_name[41] = "c_set1";
        parameter_name[42] = "c_line_a";
        parameter_name[43] = "c_line_b";
        parameter_name[44] = "r_series";
        parameter_name[45] = "readout_gain";

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "+model_params= missing");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open %s", path);
        while ($fgets(line, handle) != 0) begin
            text = "";
            for (position = 0; position < line.len() && line[position] != "#"; position++)
                text = {text, line.substr(position, position)};
            fields = $sscanf(text, "%s %g", name, value);
            if (fields <= 0)
                continue;
            slot = -1;
            for (int index = 0; index < PARAMETERS; index++)
                if (parameter_name[index] == name)
                    slot = index;
            if (fields != 2 || slot < 0)
                $fatal(1, "%s: unknown or incomplete line '%s'", path, text);
            parameter_value[slot] = value;
            parameter_seen[slot] = 1'b1;
        end
        $fclose(handle);
        for (int index = 0; index < PARAMETERS; index++)
            if (!parameter_seen[index])
                $fatal(1, "%s: no %s", path, parameter_name[index]);

        if (!$value$plusargs("model_tones=%s", path))
            $fatal(1, "+model_tones= missing");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open %s", path);
        count = 0;
        while ($fgets(line, handle) != 0) begin
            text = "";
            for (position = 0; position < line.len() && line[position] != "#"; position++)
                text = {text, line.substr(position, position)};
            fields = $sscanf(text, "%g", value);
            if (fields <= 0)
                continue;
            if (count >= TONES)
                $fatal(1, "%s holds more than %0d tones", path, TONES);
            tone[count] = value;
            count = count + 1;
        end
        $fclose(handle);
        if (count != TONES)
            $fatal(1, "%s holds %0d tones, the bench was built for %0d", path, count, TONES);
    endtask

    initial read_model_files();

    // held output of one window, pulse by pulse: C1 shares its charge with the set at the pulse
    // start, then the set settles exponentially toward the input over the pulse
    real kept [TAPS];
    real share [TAPS];
    real rate [TAPS];
    real after [TAPS];
    real expected_cos [TONES];
    real expected_sin [TONES];
    real expected_scale;

    task automatic expect_window(input integer set, input realtime start);
        integer dac, negative, magnitude;
        real    total_g, total_c1, capacitance, total, a, width, moment, begin_s, weight;
        real    omega, scale, rise_cos, rise_sin, start_cos, start_sin, drive_cos, drive_sin;
        for (int tap = 0; tap < TAPS; tap++) begin
            dac       = tap % 2;
            negative  = memory[tap][6];
            magnitude = memory[tap][5:0];
            total_g   = 0.0;
            total_c1  = 0.0;
            for (int bit_index = 0; bit_index < 6; bit_index++)
                if (magnitude[bit_index]) begin
                    total_g  = total_g + conductance(dac, negative, bit_index);
                    total_c1 = total_c1 + branch_c1(dac, bit_index);
                end
            capacitance = parameter_value[40 + set] + parameter_value[42 + dac];
            total       = capacitance + total_c1;
            a           = parameter_value[dac] * total_g / ((1.0 + total_g * parameter_value[44]) * total);
            kept[tap]   = magnitude == 0 ? 1.0 : $exp(-a) * capacitance / total;
            share[tap]  = magnitude == 0 ? 0.0 : $exp(-a) * total_c1 / total;
            rate[tap]   = a / parameter_value[dac];
        end
        after[TAPS - 1] = 1.0;
        for (int tap = TAPS - 2; tap >= 0; tap--)
            after[tap] = after[tap + 1] * kept[tap + 1];

        for (int index = 0; index < TONES; index++) begin
            expected_cos[index] = 0.0;
            expected_sin[index] = 0.0;
        end
        expected_scale = 0.0;
        for (int tap = 0; tap < TAPS; tap++) begin
            if (memory[tap][5:0] == 0)
                continue;
            dac     = tap % 2;
            width   = parameter_value[dac];
            moment  = (start + (tap / 2) * PERIOD + dac * PERIOD / 2) * 1e-9;
            begin_s = moment + parameter_value[2 + dac];
            weight  = parameter_value[45] * after[tap] * (memory[tap][6] ? -1.0 : 1.0);
            expected_scale = expected_scale + (weight < 0 ? -weight : weight) * (1.0 - kept[tap]);
            for (int index = 0; index < TONES; index++) begin
                omega     = 2.0 * 3.14159265358979323846 * tone[index];
                scale     = rate[tap] / (rate[tap] * rate[tap] + omega * omega);
                rise_cos  = scale * (rate[tap] * ($cos(omega * width) - $exp(-rate[tap] * width))
                                     + omega * $sin(omega * width));
                rise_sin  = scale * (rate[tap] * $sin(omega * width)
                                     - omega * ($cos(omega * width) - $exp(-rate[tap] * width)));
                start_cos = $cos(omega * begin_s);
                start_sin = $sin(omega * begin_s);
                drive_cos = share[tap] * start_cos + start_cos * rise_cos - start_sin * rise_sin;
                drive_sin = share[tap] * start_sin + start_cos * rise_sin + start_sin * rise_cos;
                expected_cos[index] = expected_cos[index] + weight * drive_cos;
                expected_sin[index] = expected_sin[index] + weight * drive_sin;
            end
        end
    endtask

    task automatic compare_real(input string name, input real actual, input real expected);
        real error;
        error = actual - expected;
        if (error < 0)
            error = -error;
        if (error / expected_scale > worst_error)
            worst_error = error / expected_scale;
        if (!(error <= held_tolerance * expected_scale))
            fail($sformatf("%s = %g, expected %g", name, actual, expected));
    endtask

    // rounding of 64 terms in double precision stays near 1e-14 of the sum of their magnitudes,
    // far under 1e-9, while a wrong tap, edge, sign or set moves a held value by 1e-4 of it or more
    always @(model.held) begin
        integer window, set;
        held_expected = held_expected + 1;
        if (since_run < 1 || (since_run - 1) % WINDOW != 6 || (since_run - 1) / WINDOW < 1) begin
            fail($sformatf("model held a sample at since_run %0d, outside cycle 6 of a read window", since_run));
        end else begin
            window = (since_run - 1) / WINDOW - 1;
            set = window % 2;
            expect_window(set, window_start[window % 2]);
            if (model.held_set !== set)
                fail($sformatf("model held set %0d, expected %0d", model.held_set, set));
            if (model.held_count !== held_expected)
                fail($sformatf("model held_count %0d, expected %0d", model.held_count, held_expected));
            for (int index = 0; index < TONES; index++) begin
                compare_real($sformatf("held_cos[%0d] at %g Hz", index, tone[index]), model.held_cos[index],
                             expected_cos[index]);
                compare_real($sformatf("held_sin[%0d] at %g Hz", index, tone[index]), model.held_sin[index],
                             expected_sin[index]);
            end
        end
    end

    // each rising out_valid must give one held sample
    integer valid_rises = 0;

    always @(posedge out_valid) valid_rises = valid_rises + 1;

    task automatic check_model_count;
        $display("held samples = %0d, worst relative error = %g", held_expected, worst_error);
        if (held_expected == 0)
            fail("the model held no sample");
        if (held_expected != valid_rises)
            fail($sformatf("the model held %0d samples for %0d rising out_valid edges", held_expected, valid_rises));
    endtask
`endif

endmodule
