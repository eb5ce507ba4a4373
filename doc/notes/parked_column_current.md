# Supply current of the parked columns

## Failure

All five columns shared one selectline, so while a row was read every cell of that row conducted. The selected cell's current went to the sense amplifier and the reference cell's to the reference input, but the three cells of the unselected data columns conducted into the park diode of column_mux for the whole load. A load at tt with every data cell programmed drew 14.04 uA from vdda against the 15 uA limit of the specification, with 9.75 uA on the checkerboard that supply_current judged, and about 2.2 uA a programmed cell would have crossed the limit.

## Where a programmed read's current goes

Averages over the precharge and the evaluate of one programmed read after the fix (bit 3, every data cell programmed, tt, extracted core), from the load bench's deck of commit 984c8ad with a separate ammeter on each block's vdda, run outside CI for the first 6.5 us:

| block | precharge (uA) | evaluate (uA) | what draws it |
|---|---|---|---|
| row_drivers | 4.43 | 3.93 | the selected cell and the reference cell through the selectline, and the five sinks of wlr and wlc |
| sense_amp | 2.67 | 1.93 | the data mirror's copy through xndump outside evaluate, and the reference branch (pg diode, and the pmos copy into dec during evaluate) |
| timing_unit | 1.55 | 1.15 | bias, the running stage, and the charge of pre, sae and clk |
| column_mux | 0.20 | 0.13 | the park bias and the select inverters |
| otp_column x5 | under 0.01 | under 0.01 | wells only, the cell currents come through the selectline |
| total | 8.85 | 7.16 | |

## Fix

Each data column now has its own selectline, a transmission gate from sl in column_mux that is on only while the column is selected, with an nfet that parks it at vssa otherwise. The reference column reaches sl through an always-on twin of that gate, so both read paths see the same drop. An unselected cell has no source, so only the selected data cell and the reference cell conduct.

The parked bitlines no longer carry current to hold their park, so a quarter of the timing bias (a w=0.5 l=2 nfet on vbn and a pfet mirror) holds it, into a w=0.42 l=8 diode that runs near the sense diode's current density at the reference current. vbn is grounded after done, so the park costs nothing in standby. A first version parked the unselected bitlines on sref itself. Two extra bitlines on the reference input slowed its start from the parked state, and in readpath at sf_cold the first read after rd_en, a shifted virgin cell, read as programmed in the run without mismatch and in 7 of 50 mismatch samples.

The same change showed that readpath switched its data column in 3 ns after rd_en, from a column parked at the park level, while the sequencer holds count 0 and so the first column through reset. The data column's bitline therefore started with charge that the macro's first read does not have. readpath now selects the data column before rd_en. With that bench the previous circuit reached a lowest dec of 1.103 V in the first evaluate at sf_cold, and the new one 1.110 V (readpath, sf_cold, no mismatch).

## Result

| figure | before (CI run of commit 7adb7aa) | after (CI run of commit cbde696) |
|---|---|---|
| supply current at tt, checkerboard (word 0) | 9.75 uA | 6.87 uA |
| supply current at tt, every data cell programmed (word 2) | 14.04 uA (a load outside CI) | 8.50 uA |
| energy a bit at tt, checkerboard | 10.3 pJ from vdda | 7.29 pJ from vdda and vccd |
| read_margin, wrong reads in 250 samples | 0 | 0 |
| read_nominal at every corner | 0 | 0 |

Both runs are on the extracted core. sense_settle is not compared, because its measure changed in between (Cost of a read-path sample). The aim of 5 pJ a bit is missed. What is left is the data mirror's copy outside evaluate (about 0.5 uA on the checkerboard), the reference branch (about 1.1 uA), the rails' sinks (about 1.3 uA) and the timing unit's switching. Switching the data mirror off outside evaluate would move its channel charge onto sin at every evaluate, the fault that xndump was added to remove (Sense input kicked at the end of evaluate), and is not done.
