// the vlnggen shim reads a port through a 32-bit shift, so no output vector
// is wider than 32 bits. Verilator lists ports by width class, and all three
// outputs sit in the 17 to 32-bit class to keep their declared order, which
// rtl/build.mk checks.
module sequencer_cosim (
    input  logic [2:0]  in,
    output logic [21:0] out_control,
    output logic [31:0] out_word_high,
    output logic [31:0] out_word_low
);

    sequencer core (
        .clk   (in[0]),
        .reset (in[1]),
        .dout  (in[2]),
        .row   (out_control[15:0]),
        .col   (out_control[19:16]),
        .rd_en (out_control[20]),
        .done  (out_control[21]),
        .word  ({out_word_high, out_word_low})
    );

endmodule
