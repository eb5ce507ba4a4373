Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They worked concrete cases by hand from the kit's model files and ran no simulation. A second review of the plan and the specification followed, also by reading. Each fault that held is listed below with the fix that the design carries and the bench or row that keeps it covered. Bench figures are named as ``bench.figure`` and rows by their names in the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the stored charge fixed and the wordline pulled to 0 V, the read overdrive is k·vdda minus the offset. From tt to ss_cold it loses 0.3k V of supply and about 0.1 V of PMOS threshold, the midway reference falls from about 1 uA to well under 0.1 uA, and about half of a checkerboard reads wrong.
     - fails read_word, read_margin
     - The selected wordline is pulled to wlr = vdda - V_R, where V_R is the source-gate voltage of a diode-connected pfet_01v8 of the floating-gate length, fed by a copy of the timing bias. The overdrive is then about k·V_R minus the offset, independent of vdda and tracking the PMOS threshold to within (1 - k) of its shift.
     - ``cellstate.iref_ua`` (row reference_current, at least 0.2 uA at every corner), ``cellstate.margin_mv`` (row gate_margin), read_word at ss_cold and sf_cold
   * - R2
     - Precharge grounded the sense inputs, so each evaluate had to recharge about 90 fF to the NMOS diode level before deciding, which takes 1 to 2 us at 20 to 40 nA.
     - fails read_word
     - The sense inputs are never grounded between bits. They stay at the diode level, and a newly selected bitline settles during precharge.
     - ``readpath.settle_slack_ns`` (row sense_settle), read_word at sf_cold
   * - R3
     - The mismatch budget left out the PMOS mirror of the reference branch. With a 10 um2 PMOS pair sigma reaches 4.47 mV and the margin 3.4 sigma, about a 4% chance of a wrong read per corner over 50 samples.
     - weakens read_margin
     - The PMOS mirror devices are 3.5/7, 24.5 um2 each at the floating-gate device's W/L, so they run at its gm/ID. The NMOS sense diodes and mirrors depart from the plan's rule that no sense mirror runs at a higher gm/ID than the floating-gate device. With w=1 l=10 devices, which keep that rule (about 5 /V against 6.6 /V for the floating-gate device at 1 uA, tt), the sense input sits at 0.85 to 1.07 V, and the column switch loses its drive at a 1.5 V supply. They are 4/8 instead, at 1.7 to 1.8 times the floating-gate device's gm/ID (gm/ID tables at 0.72 and 2 uA, tt) and 32 um2 each, which holds the sense input at 0.60 to 0.71 V and keeps each device's mismatch, referred to the floating gate, at 1.1 mV as the plan's 10 um2 devices would have.
     - read_margin (``readpath.wrong_reads``, 50 samples at five corners)
   * - R4
     - ngspice drops the temperature coefficient of res_xhigh_po. At the high resistor corner R(-40 C) is 1.182 times R(25 C), so a 68 us simulated load becomes 80.4 us in silicon, and at 105 C a 100 ns precharge becomes 83 ns.
     - silicon misses load_time while CI passes
     - Simulated targets of 64 us load time and 0.97 us bit period at ss_cold, and at least 125 ns of precharge at ff_hot and fs_hot.
     - ``timing.load_time_derated_us`` (row load_time_derated, at most 80 us at every corner), ``timing.pre_ns`` (row precharge, at least 125 ns at every corner), load_time
   * - R5
     - The kit's sf and fs sections were read from their headers. Their parameter files say the opposite, so the leakage budget sat at the corner where the PMOS leaks least and the weak-cell corner was a strong one.
     - budgets at the wrong corners
     - The corners are sf_cold (weakest cells against a fast clock) and fs_hot (leakiest cells, slow sense mirrors). Leakage is budgeted at fs_hot and ff_hot.
     - ``readpath.wrong_reads`` with the worst neighbour pattern at fs_hot and ff_hot, ``cellstate.leak_pct``, read_margin at all five corners
   * - R6
     - A full CI run is about 170 core-minutes and rises past 27 minutes on 8 cores if a planted circuit fault reruns read_margin or a whole-circuit row at every corner.
     - CI past its 30-minute aim
     - The fault that moves the model's figure is aimed at the timing bench, and no fault reruns the load bench.
     - CI wall time in the README; the planted faults are not built yet and are listed as pending

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - After done the timing bias stops and wlr drifts towards vdda. A short reset then releases the timing unit before wlr has settled, so the first rows read with data and reference cells both off.
     - fails read_word after a short reset
     - After done the row drivers park wlr and the coarse rail wlc at vssa, so a rail left alone cannot drift to vdda. Reset must be held for a minimum width, taken from the wlr start-up at the slowest corner, and the load bench uses exactly that width.
     - ``wordline.wlr_start_us``; the load bench starts from the state that done leaves (vbn, wlr and wlc at vssa) and releases reset after exactly the minimum width, so read_word, load_time and timing_start judge a load after the shortest reset
   * - C2
     - The mismatch bench gets its precharge and evaluate widths from the bench, so a comfortable evaluate phase hides a read that the macro's own phases are too short for, and at 105 C the real phases are 16.8% shorter than simulated.
     - hides a read_margin failure
     - readpath measures the phase widths of its own timing_unit at the same corner and sample, shortens them by the resistor's temperature coefficient where that shortens them, and reads with those widths.
     - read_margin (``readpath.wrong_reads``)
   * - C3
     - An unselected bitline charges towards vdda while its row is on, so when its column is selected the data current starts above its final value and a virgin cell can look programmed. A one-column bench that never deselects its column does not see it.
     - hides a read_word failure
     - column_mux parks every unselected bitline on a shared diode near the sense level, so a newly selected bitline brings little charge. An unselected column's selectline is now off as well (C12), so its cell no longer charges the bitline and the park runs on a quarter of the timing bias. readpath keeps the data column deselected with its row on for three bit periods and selects it at the start of precharge, for both cell states, with the other columns programmed.
     - read_margin (``readpath.wrong_reads``), ``readpath.settle_slack_ns`` (row sense_settle)
   * - C4
     - The output register is written bit by bit and connected to the trims, so a signed trim passes through large wrong values while the chip powers up.
     - wrong trims during the load
     - The sequencer holds word[63:0] at zero, the untrimmed value, until done.
     - ``load.word_before_done`` (row word_quiet); the self-checking logic bench is not built yet and is listed as pending

Review of the changes
---------------------

The changes that the first circuit made to the plan were reviewed once more by reading, with the specification, the plan and the netlists, and the first landing added three cases. Each case was run with the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C5
     - After done nothing drives the sense output node q, which leaks to mid-rail within milliseconds at ff and 105 C and then draws shoot-through current, while the load bench took standby a few microseconds after done.
     - standby misread, dout moves after done
     - done parks q at vssa through an nfet of its own, which done reaches only after the last sample. The sense inputs are parked at vssa while rd_en is low, because the reference input otherwise decayed over tens of microseconds and kept the pfet mirror drawing current. The off pfets that leaked most after done are at l=0.25.
     - ``senseidle.dout_parked_v`` (row sense_parked, dout 2 ms after done), ``load.standby_drift_na`` (row standby_settled), standby_current, standby_current_hot
   * - C6
     - From the parked state the coarse rail started late and slowly, so after the minimum reset the first row's dump stepped wlr by 15 to 30 mV, and no bench measured the first row.
     - wordline_step and wordline_settle missed at the first row
     - The row drivers were rebuilt around one shared node with a coarse and a fine phase on the edges of pre, and a coarse rail that rests at wlr (Shared coarse and fine phase of the row drivers). The minimum reset is 3 us, from the slower start of both rails at ss_cold.
     - the wordline bench starts both rails parked, raises rd_en and the first row after exactly the minimum reset, and judges that row's step and settling with the others (rows wordline_step and wordline_settle); ``wordline.wlr_start_us`` (row rail_start); ``wordline.wlc_enable_mv``
   * - C7
     - readpath stepped the sense input only upwards, and never read a shifted cell as the first bit after rd_en, when the reference branch starts from off.
     - sense_settle and read_margin blind in the harder direction
     - readpath reads a shifted virgin cell as the first bit after rd_en, the same cell again after three periods of a programmed neighbour, then a shifted programmed cell after a virgin neighbour.
     - ``readpath.wrong_reads`` (rows read_nominal, read_margin and core_read), ``readpath.settle_slack_ns`` (row sense_settle)
   * - C8
     - The timing unit's edges depended on the simulator's step, because its set and reset pulses lasted a few nanoseconds and ended through the latch they had flipped.
     - read_margin miss at ff_hot, double-clocked bits
     - Each latch pulse now lasts until its stage output has recovered, 16 to 50 ns at half rail (Timing unit set and reset pulses), and the phases hold within 1% from 0.5 to 2 ns maximum steps at every corner (Time step study of the timing bench). readpath measures its phases at 2 ns.
     - ``timing.pulse_ns`` and ``timing.pulse_swing_pct`` (rows timing_pulse and timing_pulse_swing), read_margin
   * - C9
     - A whole-circuit load at tt with ``set xtrtol=7`` read 10 of 64 bits wrong, many of them the first or last read of a row, with 17 co-simulation desyncs.
     - a passing read_word that a small change of numerics breaks
     - The error came from the co-simulation: the sense output was right at every clk edge, and a desync counted one clk edge twice. The row change no longer reaches wlr (C6). Every co-simulation desync after reset release is counted from the load run's log, and those that can change the word fail the load (C11).
     - ``load.cosim_faults`` (row cosim_sync, with the check of C11), ``load.desyncs``, and the runs in Co-simulation desyncs and the row change
   * - C10
     - The bias detector's pull-down beat its pull-ups by only about 1.2 at fs, 1.98 V, -40 C with the resistors high.
     - wlr held parked at a crossing
     - The detector has four l=20 pull-ups in series behind a small switch, and an nfet on rd_en holds pk low during the load.
     - the crossing fs_cold_1v98_high (Crossings), where the rails start within the row rail_start

Review of the release
---------------------

The release that ended in SIGNOFF PASS on both configurations was read by one reviewer with the specification, the netlists, the benches and the datasheet, and checked by runs outside the project's benches: a clean-clone CI, loads that the benches did not make, and variants of readpath. Each of its cases C13 to C17 is now covered by the bench and rows named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C11
     - The load bench failed a desync that started within 2 ns of a mid-rail crossing of clk. On a word outside the bench's set at ss_cold, two desyncs began 1.7 ns after the crossings of clk edges 12 and 63, after the sequencer had taken both edges, and the word and the load time came out exactly right. The criterion held on the bench's two words only.
     - cosim_sync passes or fails by the word, not by what happened
     - The load bench checks what can change the word: the sequencer's row and column after every analog clk edge and done after exactly the 64th, a clk edge taken inside an undone interval, and each stored bit against dout at its edge. Every other desync is counted and reported as harmless (Co-simulation desyncs and the row change).
     - ``load.cosim_faults`` (rows cosim_sync at words 0 and 1 at every corner, cosim_sync_programmed at word 2 at tt), ``load.desyncs``, ``load.desyncs_harmless``, and a load at tt with ``set xtrtol=7`` that gives 20 faults and a wrong word
   * - C12
     - supply_current was judged on the checkerboard (9.75 uA at tt). With every data cell programmed a load at tt drew 14.04 uA, 6% under the 15 uA limit, because all five columns shared the selectline and the three unselected cells of the read row conducted into the park diode for the whole load. About 2.2 uA a programmed cell would have crossed the limit.
     - the specification's supply limit held only for average words
     - Each data column has its own selectline, on only while the column is read, so only the selected cell and the reference cell conduct, and a quarter of the timing bias holds the park of the unselected bitlines. The word with every data cell programmed draws 8.50 uA at tt, and programmed_current is bounded below the largest programmed current at which that word still meets 15 uA (Supply current of the parked columns).
     - ``load.supply_avg_ua`` at words 0, 1 and 2 at tt (row supply_current), ``load.bit_errors`` at word 2 (row load_programmed), ``cellstate.iprog_ua`` (row programmed_current)
   * - C13
     - The sense amplifier tripped at 1.07 to 1.13 times the reference current while the shifted cells sat at 1.385 and 1/1.8 of it, so the read window's log-centre lay at 0.875 of the reference and the programmed side kept about a fifth of the window. Centring had been tried and dropped because the planted mirror fault then fell inside the trip row.
     - thin read margin on the programmed side, and a design left weak to keep a fault caught
     - The pfet mirror's output is 2.4/7 against its 3.5/7 diode, which puts the trip at 0.85 to 0.92 of the reference on a log-centre of 0.86 to 0.87, within 11% of the half window at every corner. sense_trip measures the trip's distance from the centre as a share of the half window (at most 50%), and the planted fault is a mirror copied at twice its width, which moves the trip onto the shifted programmed cell. Each read-path sample also prints both margins, and their spread over 50 samples at each corner gives each side's margin in sigma (Sense amplifier trip off the read window's centre).
     - ``readpath.trip_offset_pct`` (row sense_trip), ``readpath.margin_programmed`` and ``readpath.margin_virgin`` (rows margin_sigma_programmed and margin_sigma_virgin, at least 7 sigma), read_margin, the planted fault reference_ratio
   * - C14
     - At the start of every precharge the coarse switch of wlx closed three gate delays before the fine switch opened, so wlc and wlr were joined through wlx. Only the benches' 3 ns lag of the row outputs kept a new wordline's charge off wlr, and the sequencer's SDC set a minimum output delay of 0.
     - wordline_step and read_word depended on a lag that nothing guaranteed
     - The coarse and fine switches of wlx are a non-overlapping pair, each closing only after the other has opened and a slow stage after it has switched. The fine switch opens when sae falls, a non-overlap gap before pre rises, so a row that changes with pre's edge finds wlr already cut off. A first version that opened the fine switch from pre alone lost the race at ff, 1.8 V, 105 C, where the step decided how much charge reached wlr. The SDC keeps the rows from changing earlier than 0.8 ns after clk (Break before make on the shared wordline node).
     - the wordline bench with pre, sae and the rows from one edge (``wordline.row_lag_ns``, ``wordline.wlx_gap_ns``, rows wordline_step and wordline_settle), the flow bench's hold rows
   * - C15
     - readpath never scored the first read of a new row after a change of data. Its row change went from a shifted virgin read to an unscored nominal virgin one, and the load bench's words put equal bits on both sides of every row change.
     - read_margin blind at the row change
     - readpath reads the first cell of a new row after a change of data in both directions, a shifted virgin cell after a programmed one and a shifted programmed cell after a virgin one, each on the column read before it, with the row change 1.5 ns after pre rises. sense_settle covers both row changes (Row changes in the read-path bench).
     - ``readpath.wrong_reads`` (rows read_nominal, read_margin), ``readpath.settle_slack_ns`` (row sense_settle)
   * - C16
     - The trip bench ran every corner with the phases of tt and a fixed 0.72 uA reference current. At ff_hot the evaluate phase is about 190 ns and the reference current about 0.95 uA, so the trip row, the model's trip ratio and the mirror fault's catch were measured at an operating point the macro never reads at.
     - trip row and model parameter off at the fast corners
     - The trip is searched after each read-path run, at the phases of that run's own timing unit, against the reference cell of the drawn column, with its floating gate, its wordline and the selectline held at the levels that the run read in evaluate, and with the bitlines and the column mux of the macro. The bisection runs in one ngspice run and keeps a mismatch sample's draw. The model's block runs take their trip ratio from the same search.
     - ``readpath.trip_ratio`` at every corner and sample, the model's ``trip_ratio`` in the load bench
   * - C17
     - wordline_settle held wlr's settling after a row change to a fixed 125 ns, while the read needs it inside the same condition's precharge shortened by the resistor's temperature law. At slow process, 1.5 V and 105 C with the resistors high wlr settled 257 ns after a row change against a simulated precharge of 269 ns, about 224 ns with the law.
     - a row change read on a moving wordline at a corner of the specification's range
     - The rows' pass nfets and the coarse nfet are lvt, so a selected wordline reaches wlc in time where the regular devices hardly conduct near 0.6 V, and the coarse rail's diodes have a cut switch of their own, so a dump on wlc no longer lifts wlr. The wordline bench takes its precharge from its own timing unit, derated by the temperature law, and that crossing is among the crossings (Read-level rail settling at low supply, slow process and heat).
     - ``wordline.settle_slack_ns`` (row wordline_settle_derated) at every corner and at every crossing of the page Crossings, wordline_settle

Found in the project's own review
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - readpath read through a stand-in rail whose diode ran at three times the current density of the row drivers' rail, so every cell saw wlr 119 mV lower than in the macro, and a row change reached wlr directly. sense_settle took the sense input's level at the end of evaluate, after the decision has pulled it, and a reference mirror copied 1.36 times too wide was caught by read_nominal only through that gentler read.
     - read_margin, read_nominal and sense_settle judged on a read that the macro does not make
     - readpath reads through the row_drivers block (Read-path bench at the wrong wordline level). sense_settle measures against the sense input at the start of evaluate. The sense amplifier's trip has a bench and a row of its own, which catches the wrong mirror ratio.
     - ``readpath.wrong_reads`` (rows read_nominal, read_margin, core_read), ``readpath.settle_slack_ns`` (row sense_settle), ``readpath.trip_offset_pct`` (row sense_trip), the planted fault reference_ratio
