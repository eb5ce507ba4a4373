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

## What a desync can change

The sequencer's registers change only on a rising edge of clk, and each desync message gives the analog time that ngspice returns to and the time that the sequencer had reached. A first criterion failed the load on any desync whose interval, widened by 2 ns for the bridges, held the mid-rail crossing of a rising clk edge. It passed or failed by the word rather than by what happened: in a load at ss_cold on a word outside the bench's set, two desyncs began 1.7 ns after the mid-rail crossings of clk edges 12 and 63, after the sequencer had already taken both edges, and the word and the load time came out exactly right.

The load bench (benches/cosim.py) now fails only on what can change the loaded word:

- an edge counted twice or missed: after every analog clk edge the sequencer's row and column must show that edge's count, and done must rise after exactly the 64th,
- a clk edge taken inside an undone interval: the sequencer takes an edge one bridge delay (1 ns) after the first accepted time point at or above the bridge's upper threshold (0.55 vccd), and such an event inside the interval, widened by the step that crossed the threshold, is a fault,
- a stored bit that differs from dout at its own clk edge.

Every desync after reset release is counted (`load.desyncs`), those with none of these are reported as harmless (`load.desyncs_harmless`), and the faults are the row cosim_sync (`load.cosim_faults`), on all three words of the bench.

A load at tt on the checkerboard with `set xtrtol=7`, from the deck that the load bench wrote for the circuit with a selectline for each column (extracted core), read 0xA5A5A7A5A5EDA5E5 against 0xA5A5A5A5A5A5A5A5: bits 6, 19, 22 and 41 read 1. It printed 21 desyncs after reset release, 20 of which ended exactly at a clk edge the sequencer had taken, and the check gave 20 faults. The count stayed right at every edge, and every stored bit matched dout at its edge, so the wrong bits were already wrong in the sense output. Bits 6, 19 and 22 were read right after a desynced edge and bit 41 one period after the desync at edge 40, so an edge taken on an undone timeline disturbs the analog read that follows it, not only the count. The same load with the forced trtol=1 printed no desync and read the word right.

## Bridge delay

With the check above, the ten loads of the load bench at the five corners (circuit with a selectline for each column, extracted core, trtol=1) showed clk edges taken inside undone intervals at ss_cold on both words (edges 32 and 8) and at sf_cold on the inverse word (edges 1 and 54), although every word read right. In each case the undone interval ended exactly at the sequencer's event: the input bridge passed the clk edge on 1 ns after the time point that crossed its threshold, ngspice stepped straight to that event across the analog edges that the same rise of pre starts, and rejected the step after the sequencer had taken the edge. The input bridges now pass an edge on 1 ps after that time point, so the step that reaches the event is too short to be rejected. The eleven loads of the bench (both words at the five corners and every data cell programmed at tt) then printed no desync at all and read every word right, and the array's column select follows the rise of pre by 0.8 to 2.0 ns instead of about 3 ns. readpath and the wordline bench change their rows and columns with that lag, and the wordline rows came out the same with it (wlr step 3.21 mV at sf_cold, settling 104.7 ns at ff_hot).
