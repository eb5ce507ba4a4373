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
     - column_mux parks every unselected bitline on a shared diode near the sense level, so a newly selected bitline brings little charge. readpath keeps the data column deselected with its row on for three bit periods and selects it at the start of precharge, for both cell states, with the other columns programmed so that the park level sits highest.
     - read_margin (``readpath.wrong_reads``), ``readpath.settle_slack_ns`` (row sense_settle)
   * - C4
     - The output register is written bit by bit and connected to the trims, so a signed trim passes through large wrong values while the chip powers up.
     - wrong trims during the load
     - The sequencer holds word[63:0] at zero, the untrimmed value, until done.
     - ``load.word_before_done`` (row word_quiet); the self-checking logic bench is not built yet and is listed as pending
