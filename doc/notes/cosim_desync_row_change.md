# Co-simulation desyncs and the row change

A load at tt with `set xtrtol=7` had read 10 of 64 bits wrong with 17 co-simulation desyncs in the first circuit, many of them at the first or last read of a row. Either the row change had little margin or the sequencer lost events when ngspice rejected a step.

The same load was run again on the present circuit (rebuilt row drivers, drawn read core extracted, checkerboard word, tt), once with the forced trtol=1 and once with `set xtrtol=7`, from the deck that `signoff sim` wrote:

| run | bit errors | desyncs after reset release | load time |
|---|---|---|---|
| trtol=1 | 0 | 0 | 37.35 us |
| xtrtol=7 | 1 (bit 54) | 22 | 36.64 us |
| trtol=1, reltol=1e-4 | 0 | 0 | 38.23 us |
| trtol=1, 5 ns maximum step | 0 | 0 | 38.15 us |

Both tighter runs read the same word (0xA5A5A5A5A5A5A5A5). Their load times are 2.1 to 2.4% longer than at the bench's 20 ns maximum step and default reltol, because the timing unit's latch flips a little early at coarse steps (Time step study of the timing bench). The load_time row has ample room for that, and the timing bench gives the load time at a 2 ns step (row load_time_derated).

In the xtrtol=7 run the sense output was right at every rising edge of clk around bit 54: dout was 1.83 V at the edge that stores bit 53 and 0 V at the edge that stores bit 54. A desync was printed at 33.933 us, inside the clk edge that stores bit 53, and the load ended 0.71 us early, one bit period. The sequencer therefore counted one clk edge twice when ngspice rejected a step across it and redid it, and stored a held value in the wrong bit. The analog read and the row change were not at fault: bit 54 is the third read of row 13.

The forced trtol=1 stays. Even so, the CI run of the ten loads on the drawn read core printed desyncs at ss_cold and sf_cold: one in each of those four loads at 3.007 us, 0.8 ns after reset release, and three more at sf_cold at 11.13, 24.73 and 34.62 us. The later three fall 0.73 to 0.93 of the way through a bit, during evaluate, where dout changes and no clk edge is near. Every one of these ten loads read its word with no error.

The sequencer's registers change only on a rising edge of clk, and each desync message gives the analog time and the time that the sequencer had reached. A desync whose interval holds no rising clk edge cannot change the sequencer's state, and can only move an output that follows reset or dout by that interval. The load bench therefore lists the 64 rising edges of clk, benches/desync.py counts every desync after reset release (`load.desyncs`) and those whose interval, widened by 2 ns for the bridges, holds a rising edge (`load.desyncs_at_clk`), and the row cosim_sync holds the second at zero.
