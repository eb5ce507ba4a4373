`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real SUPPLY_V = 1.8;
    localparam real UNKNOWN_NS = 100.0;
    localparam real RESET_NS = 3000.0;

    // sequencer alone, clk and dout left unknown through the reset
    logic clk;
    logic dout;
    logic reset;
    logic [15:0] row;
    logic [3:0] col;
    logic rd_en;
    logic done;
    logic [63:0] word;

    sequencer alone (
        .clk   (clk),
        .reset (reset),
        .dout  (dout),
        .row   (row),
        .col   (col),
        .rd_en (rd_en),
        .done  (done),
        .word  (word)
    );

    // the model around a second sequencer, its reset unknown at first
    real vdda;
    real vccd;
    logic macro_reset;
    logic macro_done;
    logic [63:0] macro_word;

    maaload_model macro (
        .reset (macro_reset),
        .vdda  (vdda),
        .vccd  (vccd),
        .done  (macro_done),
        .word  (macro_word)
    );

    function automatic int unknowns(input logic [85:0] outputs);
        int count;
        count = 0;
        for (int i = 0; i < 86; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
        return count;
    endfunction

    initial begin
        int found;
        vdda = SUPPLY_V;
        vccd = SUPPLY_V;
        clk = 1'bx;
        dout = 1'bx;
        reset = 1'bx;
        macro_reset = 1'bx;
        #(UNKNOWN_NS);

        reset = 1'b1;
        macro_reset = 1'b1;
        #(RESET_NS);

        found = unknowns({row, col, rd_en, done, word})
              + unknowns({macro.core.row, macro.core.col, macro.core.rd_en, macro_done, macro_word});
        $display("reset_unknowns = %0d", found);
        $finish;
    end

endmodule
