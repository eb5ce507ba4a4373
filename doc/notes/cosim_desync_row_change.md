# Co-simulation desyncs and the row change

A load at tt with `set xtrtol=7` had read 10 of 64 bits wrong with 17 co-simulation desyncs in the first circuit, many of them at the first or last read of a row. Either the row change had little margin or the sequencer lost events when ngspice rejected a step.

The same load was run again on the present circuit (rebuilt row drivers, drawn read core extracted, checkerboard word, tt), once with the forced trtol=1 and once with `set xtrtol=7`, from the deck that `signoff sim` wrote:

| run | bit errors | desyncs after reset release | load time |
|---|---|---|---|
| trtol=1 | 0 | 0 | 37.35 us |
| xtrtol=7 | 1 (bit 54) | 22 | 36.64 us |

In the xtrtol=7 run the sense output was right at every rising edge of clk around bit 54: dout was 1.83 V at the edge that stores bit 53 and 0 V at the edge that stores bit 54. A desync was printed at 33.933 us, inside the clk edge that stores bit 53, and the load ended 0.71 us early, one bit period. The sequencer therefore counted one clk edge twice when ngspice rejected a step across it and redid it, and stored a held value in the wrong bit. The analog read and the row change were not at fault: bit 54 is the third read of row 13.

The load bench now counts every desync after reset release from its log (benches/desync.py) and the row cosim_sync holds the count at zero, so a run whose sequencer may have seen an undone edge fails instead of passing on a word that happened to come out right. The forced trtol=1 stays.
