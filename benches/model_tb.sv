`timescale 1ns / 1ps

module model_tb;

    real vdda;
    real vccd;
    real reset_us;
    real fg_one;
    real fg_zero;
    real fg_ref;
    logic [63:0] pattern;
    logic reset;
    logic done;
    logic [63:0] word;
    realtime released;
    realtime first_evaluate;

    maaload_model macro (
        .reset (reset),
        .vdda  (vdda),
        .vccd  (vccd),
        .done  (done),
        .word  (word)
    );

    initial begin
        vdda = macro.plusarg("vdda");
        vccd = macro.plusarg("vccd");
        reset_us = macro.plusarg("reset_us");
        fg_one = macro.plusarg("fg_one");
        fg_zero = macro.plusarg("fg_zero");
        fg_ref = macro.plusarg("fg_ref");
        if (!$value$plusargs("pattern=%h", pattern))
            $fatal(1, "model_tb: plusarg pattern is missing");
        for (int i = 0; i < 64; i++)
            macro.store_cell(6'(i), pattern[i] ? fg_one : fg_zero);
        for (int r = 0; r < 16; r++)
            macro.store_reference(4'(r), fg_ref);

        reset = 1'b1;
        #(reset_us * 1000.0);
        reset = 1'b0;
        released = $realtime;
        @(posedge macro.sae);
        first_evaluate = $realtime;
        fork
            @(posedge done);
            #200us;
        join_any
        if (!done)
            $fatal(1, "model_tb: no done within 200 us of reset release");
        #1;
        $display("start_us = %.6f", (first_evaluate - released) / 1000.0);
        $display("load_time_us = %.6f", ($realtime - 1.0 - released) / 1000.0);
        $display("word_high = %0d", word[63:32]);
        $display("word_low = %0d", word[31:0]);
        $display("bit_errors = %0d", $countones(word ^ pattern));
        $finish;
    end

endmodule
