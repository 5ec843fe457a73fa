`timescale 1ns / 1ps

// the sequencer writes one table through its port and runs the model for one window
// of each cap set; every held sample goes to +model_out as 'set tone frequency cos sin'
module scanner_tb #(parameter int TONES = 1);

`include "table_port.svh"

    scanner_model #(.TONES(TONES)) path (.*);

    integer out;
    string  words_path, out_path;

    initial begin
        if (!$value$plusargs("model_words=%s", words_path)) $fatal(1, "scanner_tb: +model_words=FILE is missing");
        if (!$value$plusargs("model_out=%s", out_path)) $fatal(1, "scanner_tb: +model_out=FILE is missing");
        for (int index = 0; index < 32; index++) words[index] = 7'bx;
        $readmemh(words_path, words);
        for (int index = 0; index < 32; index++)
            if ($isunknown(words[index])) $fatal(1, "scanner_tb: %s holds fewer than 32 words", words_path);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "scanner_tb: %s cannot be written", out_path);

        write_table_and_run();

        repeat (2) begin
            @(path.held);
            for (int tone = 0; tone < TONES; tone++)
                $fdisplay(out, "%0d %0d %.6e %.12e %.12e", path.held_set, tone, path.frequency[tone],
                          path.held_cos[tone], path.held_sin[tone]);
        end
        $fclose(out);
        $finish;
    end

    // a stuck sequencer must not read as a result
    initial begin
        #2000;
        $fatal(1, "scanner_tb: two held samples did not come within 2 us");
    end

endmodule
