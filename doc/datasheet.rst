maaload
=======

maaload is a self-timed OTP trim loader for the 1.8 V domain of a SKY130 power-management chip. At power-up it reads a 64-bit calibration word from single-poly PMOS OTP cells and hands it on word[63:0] to the chip's reference, oscillator and current-limit trims within 80 us of reset release. It needs no clock from outside, so it can run before the bandgap and the RC oscillator that it trims.

The array holds 16 rows of four data cells and one reference cell. A cell is a pfet_01v8 access device, a pfet_01v8 floating-gate device and a PMOS capacitor that couples the floating gate to the wordline. Each bit is read by comparing the selected cell with the reference cell of the same row, whose floating gate sits midway between the programmed and virgin states. Both cells see the same wordline, the same selectline through matched switches, and the same temperature, so the sense threshold follows the cells over process, supply and temperature. A selected wordline is pulled to a read-level rail wlr = vdda - V_R, where V_R is the source-gate voltage of a diode-connected pfet_01v8 of the floating-gate device's length, so the gate drive of a cell does not follow vdda and follows the PMOS threshold.

The clock comes from a timing unit of its own: an SR latch closed through two current-starved delay stages, after the self-clocked memory in Low Voltage, Low Power, Self-Clocked Single-Poly CMOS Compatible OTP Memory System (Vega-Castillo and Krautschneider, section 2.3). The stages are starved by a mirror fed from vdda through a res_xhigh_po resistor, so the bit period scales with the resistor and falls with supply. Each bit takes one cycle, precharge then evaluate. A sequencer in SystemVerilog counts the bits, decodes the row and column, stores each decision and raises done after bit 63. done stops the timing unit, opens its bias resistor and parks the array, and the macro then draws only leakage.

.. list-table:: Blocks
   :header-rows: 1

   * - block
     - contents
   * - otp_column
     - 16 bit cells on one bitline with a dummy row at each end, used as the four data columns and the reference column (drawn)
   * - row_drivers
     - 16 wordline drivers on one shared node, the read-level rail wlr, the coarse rail wlc, the shared selectline switch and the bias detector that parks both rails after done
   * - column_mux
     - 4:1 transmission gates, a selectline switch for each data column, always-on twins of both switches for the reference column, and parking of the unselected bitlines on a node held by a quarter of the timing bias
   * - sense_amp
     - current-mirror comparator with precharge, enable and an output node that done parks (drawn)
   * - timing_unit
     - SR latch, two current-starved delay stages, res_xhigh_po bias, stop on done (drawn)
   * - sequencer
     - 6-bit bit counter, row and column decoder, 64-bit output register held at zero until done

Figures on this page come from the CI sign-off run of commit 38408ab, called run 38408ab below, unless another run is named. In that run the sense amplifier, the timing unit and the OTP column are simulated from their drawn layouts with extracted capacitance, and the row drivers, the column mux and the kit's buffer cells from their schematics. A figure marked "extracted core" comes from a whole-circuit or array bench with that mix, and one marked "extracted" from a bench of drawn cells alone. The stored state of the cells is a bench model (see Known limits).

Pins
----

.. list-table::
   :header-rows: 1

   * - name
     - direction
     - domain
     - meaning
   * - reset
     - input
     - vdda and vccd
     - active high. Holds the timing unit in precharge and the sequencer at bit 0. Its falling edge starts a load. It must be held for at least 3 us (see Reset).
   * - word[63:0]
     - output
     - vccd
     - the loaded word. Bit n is the cell of row n/4 (rounded down) and column n mod 4, and a programmed cell reads 1. It is held at zero, the untrimmed value, until done rises, and is cleared by reset.
   * - done
     - output
     - vccd
     - high once bit 63 is stored and word[63:0] is valid, until the next reset
   * - vdda
     - supply
     - 1.5 to 1.98 V
     - analog supply of the array, row drivers, column mux, sense amplifier and timing unit
   * - vccd
     - supply
     - equal to vdda
     - supply of the sequencer and of the buffers that drive its outputs into the array
   * - vssa
     - ground
     -
     - ground of both domains

The internal signals below appear in the timing diagram.

.. list-table::
   :header-rows: 1

   * - name
     - from
     - meaning
   * - pre
     - timing_unit
     - precharge phase, high under reset and after done
   * - clk
     - timing_unit
     - the sequencer's clock, a buffered copy of pre. A rising edge stores dout and advances the bit counter.
   * - sae
     - timing_unit
     - evaluate phase of the sense amplifier
   * - dout
     - sense_amp
     - 1 where the selected cell's current exceeds the reference cell's (programmed). It holds from evaluate through the next precharge and is parked at 0 by done.
   * - rd_en
     - sequencer
     - high from reset release to done. It switches the shared selectline to vdda and lets a wordline reach the read level.
   * - row[15:0], col[3:0]
     - sequencer
     - one-hot row and column of the bit being read. row is all zero while rd_en is low.
   * - vbn
     - timing_unit
     - bias of the delay stages, also used by the row drivers' rails

Operation
---------

Reset is high at power-up. It holds the timing unit in precharge and the sequencer at bit 0 while the bias of the timing unit runs, so the read-level rails come up during reset. When reset falls, rd_en rises, the shared selectline switches to vdda and reaches the reference column and column 0, and row 0 is selected. The timing unit then ends its first precharge and runs one cycle for each bit.

During precharge (pre high) the sense amplifier's decision node is precharged, and the new row and column arrive with the rise of pre or shortly after it. A data column's selectline is switched with its select, so only the selected cell and the reference cell conduct, and the unselected bitlines rest on a park node near the sense input's level. The sense inputs are never pulled to ground between bits, so a newly selected bitline only has to settle to the sense input's level. The shared wordline node wlx leaves the read-level rail wlr when sae falls, a non-overlap gap before pre rises, and joins the coarse rail wlc only once that switch has opened, so a row change dumps its charge on wlc and never on wlr. After pre falls wlx leaves wlc and then joins wlr, and the two switches are never closed together. The sequencer's outputs change no earlier than 0.8 ns after clk (its SDC). During evaluate (sae high) the wordline node is on wlr, the selected cell and the reference cell of its row drive their bitlines, and the mirrored currents decide dout. The rising edge of pre (clk) stores dout in the output register and advances the bit counter. Bits are read column-fast, so a wordline changes once every four bits.

The 64th rising edge of clk stores bit 63 and raises done. done parks the timing unit in precharge with every node at a rail, opens its bias resistor, drops rd_en (wordlines high, selectlines parked), parks the sense output and both rails at vssa, and releases word[63:0] to the trims. A later reset clears the word to zero and starts a new load.

The diagram shows a load at tt with the phase lengths of the timing bench and the start and load time of the load bench (run 38408ab, tt). The timing unit has one period per bit, 0.595 us at tt, of which pre is high for 237 ns. Evaluate is the rest of the period, 359 ns, in which sae is high between two non-overlap gaps of 28 ns after pre falls and 45 ns before pre rises (edges of the timing bench in cycles 2 and 3, run 38408ab, tt, extracted).

.. code-block:: text

                reset         start       evaluate         precharge      evaluate              evaluate         done
                3 us or more  0.29 us     bit 0, 359 ns    bit 1, 237 ns  bit 1                 bit 63           37.3 us
                |             |           |                |              |                     |                |
      reset     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________________________________________ ... _________________________________
      pre, clk  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________/‾‾‾‾‾‾‾‾‾‾‾\___________________ ... _________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
      sae       __________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________/‾‾‾‾‾‾‾‾‾‾‾‾‾\__ ... /‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________
      dout       0 ===============================X bit 0 ========================X bit 1 = ... ========X bit 63 =X 0 ===========
      row, col   col 0 =======X row 0, col 0 ===============X row 0, col 1 ================ ... X row 15, col 3 ==X col 0 =======
      rd_en     ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
      done      ___________________________________________________________________________ ... _________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
      word       0 ======================================================================== ... ==================X word ========

.. list-table:: Phases at tt
   :header-rows: 1

   * - phase
     - length
     - source
   * - reset
     - 3 us or more
     - requirement (see Reset)
   * - start, reset release to the first rise of sae
     - 0.294 us
     - load bench, run 38408ab, tt, checkerboard word, extracted core
   * - precharge, pre high
     - 237 ns
     - timing bench, run 38408ab, tt, extracted
   * - evaluate, pre low
     - 359 ns
     - timing bench, run 38408ab, tt, extracted
   * - bit period
     - 0.595 us
     - timing bench, run 38408ab, tt, extracted
   * - reset release to done
     - 37.3 us
     - load bench, run 38408ab, tt, extracted core

In the whole circuit the 64 rising edges of clk at tt are 0.569 to 0.596 us apart (load bench, run 38408ab, tt, checkerboard word, extracted core, from the sequencer's trace), a little shorter on average than the period of the timing unit alone. The period and both phases scale with the bias resistor, and the bit period runs from 0.468 us at ff_hot to 0.911 us at ss_cold (timing bench, run 38408ab, extracted).

Reset
-----

Reset must be held high for at least 3 us, with vdda and vccd within their range. During reset the bias of the timing unit starts, the bias detector of the row drivers releases the two rails from vssa, where done left them, and both rails rise to their read level. The minimum width is set by the start of the read-level rail wlr, which the row rail_start measures from the moment vbn leaves 0 V until wlr stays within 5 mV of its read level. Its largest figure is 2.30 us at ss_cold (wordline bench, run 38408ab, ss_cold, extracted core), and when rd_en rises the coarse rail wlc is within 0.27 mV of wlr at every corner (wordline bench, run 38408ab, wlc_enable_mv, extracted core). ngspice leaves out the temperature coefficient of res_xhigh_po, and at the high resistor corner the kit's law gives R(-40 C)/R(25 C) = 1.18 (timing bench, run 38408ab, ss_cold, r_ratio). The bias current, and with it the start of the rail, is slower by that factor, which gives 2.72 us, inside the 3 us.

Every whole-circuit row is judged on a load that starts from the state that done leaves (bias off, both rails at vssa) and releases reset after exactly 3 us, with a 5 ns edge through 1 kOhm. A shorter reset has not been simulated.

Operating conditions
--------------------

The specification's rows hold over 1.5 to 1.98 V and -40 to 105 C, with the sense threshold untrimmed, and they are judged at five corners. In this kit the sf section slows the PMOS and speeds the NMOS, and fs does the opposite.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdda and vccd
     - temperature
     - resistors and capacitors
     - what it stresses
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - typical figures
   * - ss_cold
     - ss
     - 1.5 V
     - -40 C
     - high
     - load time, headroom
   * - ff_hot
     - ff
     - 1.98 V
     - 105 C
     - low
     - fastest clock, standby current
   * - sf_cold
     - sf
     - 1.5 V
     - -40 C
     - low
     - weakest cells against a fast clock
   * - fs_hot
     - fs
     - 1.98 V
     - 105 C
     - low
     - leakiest cells, slow sense mirrors

Each block's shortest bench was also run outside CI at the crossings of these ranges (slow and cold, fast and hot at low supply, slow and hot at low supply with the passives high, passives against transistors) on commit aa85456, whose circuits and benches run 38408ab keeps. The stored state of run 38408ab was regenerated through the same row drivers after it and sits 1 to 2 mV lower. No block missed a row there (page Crossings).

Electrical characteristics
--------------------------

.. include:: characteristics.rst

The limits are the specification's, with the project's own rows from the design review (page Design review). A limit that names corners holds at those corners only. Note that the programmed cell current reaches 3.04 uA at fs_hot, above the 1 to 3 uA that holds at tt, and that the supply current reaches 11.8 uA at ff_hot, where the 15 uA of the specification does not apply.

Run 38408ab met every row, and its verdict is SIGNOFF PASS for both the macro and the drawn read core. Every planted fault was caught. A bias resistor of half its segments made the precharge phase 87.6 ns at ff_hot against at least 125 ns, a reference mirror copied at twice its width moved the trip to 1.28 to 1.43 times the reference current, 89 to 106% of the half window from the centre against at most 50% (and read a shifted cell wrong at ff_hot and sf_cold), the sequencer's terminal count one short gave 13 failures of the logic bench, and a missing contact in the sense amplifier failed LVS. In the drawn-cell configuration of the same run the three cells have no DRC violation and match their schematics (see Layout).

Read margin
-----------

The reference cell is the cell of the same row in a fifth column, the same drawn column as the data columns. Its floating-gate offset from vdda is the mean of the programmed and virgin offsets (-0.685 V between -0.906 V and -0.465 V), so it reads midway between them in floating-gate voltage. The offsets were set at tt on the extracted column (make cases) and stay fixed at every corner. Because the reference cell shares the wordline, the shared selectline (through a twin of the data column's switch), the read-level rail and the temperature of the cell it is compared with, a change of supply, threshold or temperature moves both currents together. At tt the programmed cell reads 2.00 uA, the reference cell 0.724 uA and the virgin cell 0.199 uA, a ratio of 10.03 between programmed and virgin (cellstate, run 38408ab, tt, extracted core). The reference current stays at 0.651 uA or more at every corner against at least 0.2 uA, so the decision fits in the evaluate phase.

The margin is judged on shifted cells: programmed cells at half and virgin cells at twice their typical read current, with the floating-gate offsets found at tt and kept at every corner. At tt the shifted cells read 0.999 uA and 0.400 uA against the reference's 0.724 uA (cellstate, run 38408ab, tt, extracted core). Referred to the floating gate, the nearer shifted cell sits 43.0 mV from the reference at tt and 33.3 mV at sf_cold, against at least 16 mV (row gate_margin, extracted core).

The sense amplifier mirrors the cell current against 0.69 of the reference current (a pfet mirror of 2.4/7 on a 3.5/7 diode) onto a decision node precharged to vdda, so a programmed cell must exceed that copy by a small current to pull the node through the inverter's threshold within evaluate. The ratio sets the trip at the log-centre of the read window, the square root of the shifted cells' ratios to the reference, where the nearer of the two margins is widest. The trip is searched after every read-path run, at the phases of that run's own timing unit and against the reference cell of the drawn column, with its floating gate, its wordline and the selectline at the levels that the run read in evaluate, and with the bitlines and the column mux of the macro: the data bitline carries a copy of the reference column's current, and the copy's ratio is bisected to 0.5% in one ngspice run, which keeps a mismatch sample's draw. A margin is the natural log of the ratio between the trip and a shifted cell. The row sense_trip allows the trip's distance from the centre to reach at most half of the distance from the centre to either shifted cell, which leaves the other half for mismatch.

Mismatch is judged by the readpath bench, which reads one data column against the reference column through the row drivers, the column mux and the sense amplifier, with the worst neighbour pattern and with the phases of its own timing unit at the same corner and sample, shortened by the resistor's temperature law where that shortens them. It reads a shifted virgin cell as the first bit after rd_en, with its column selected through reset as the sequencer holds it, the same cell again after three periods of a programmed neighbour, and then a shifted programmed cell after a virgin neighbour. Across two row changes it reads a shifted virgin cell after a programmed one and a shifted programmed cell after a virgin one, each on the column read before it, so that the sense input steps the whole way. Rows and columns change 1.5 ns after pre rises, as the array's selects follow pre in the load bench. The timing unit, the idle rows of the row drivers and of every column stand in as their bias branch and as merged rows, each of which moves sin, sref and wlr by less than 0.06 mV at ff_hot against the whole blocks (note Cost of a read-path sample). With 50 fixed-seed mismatch samples at each of the five corners it made no wrong read in 250 samples (row read_margin, run 38408ab, extracted core). The device areas that set the mismatch are 8 um2 for the floating-gate device, 32 um2 for each NMOS sense diode and mirror, 24.5 um2 for the PMOS reference diode and 16.8 um2 for its output. The NMOS sense devices run at 1.7 to 1.8 times the floating-gate device's gm/ID, to hold the sense input at 0.60 to 0.71 V, and are sized so that each one's mismatch, referred to the floating gate, is about 1.1 mV.

Each sample also gives both margins with the mismatch of the cells, the reference cell and the sense amplifier: the shifted cells' ratios to the reference come from the gaps before the column-change reads of the same run, and the trip from its search. The table Read margins under Electrical characteristics gives, at each corner, the trip, the window's centre and both margins of the run without mismatch, and each side's margin in sigma, its mean over the 50 samples of the corner divided by their spread (rows margin_sigma_programmed and margin_sigma_virgin, at least 7 sigma, run 38408ab, extracted core). The trip alone spreads by about 3% from sample to sample, mostly from the PMOS mirror, and the cells' ratio to the reference by about 1%.

The figure shows the first read of a new row at tt, a shifted programmed cell after a virgin one (make waveform, a readpath run at tt on commit 38408ab, extracted core, plotted from the run's 20 ns maximum step). The new wordline falls from vdda onto the coarse rail during precharge, sin rises to the programmed cell's level and settles long before sae, and dec falls through the inverter's threshold, so that dout crosses half rail about 80 ns into evaluate.

.. figure:: bit_waveform.png

   First read of a new row at tt: phases, the selected wordline and wlr, the sense inputs, the decision node and dout.

Supply and standby currents
---------------------------

The supply current during the load is the average of the vdda current from reset release to done. Only the selected cell and the reference cell of the read row conduct, because each data column's selectline is switched with its select, so the current follows the stored word. At tt it is 7.53 uA on the checkerboard and 7.55 uA on its inverse, and 9.14 uA with every data cell programmed, the word that draws the most, against at most 15 uA there. Over the corners it ranges from 4.89 uA at ss_cold to 11.8 uA at ff_hot (load bench, run 38408ab, extracted core). The timing unit alone, on its own bench, draws 1.92 uA at tt from a bias current of 0.265 uA (timing bench, run 38408ab, tt, extracted). The logic that keeps the two switches of the shared wordline node apart draws about 0.4 uA of it at tt (note Break before make on the shared wordline node).

The kit buffers between the sequencer and the array draw 0.037 uA from vccd during a load of the checkerboard at tt and 0.14 uA at ff_hot. A bit then costs 7.95 pJ from both supplies at tt on the checkerboard (7.91 pJ of it from vdda), and 9.67 pJ with every data cell programmed. The aim of 5 pJ a bit is missed (Known limits). The sequencer runs as Verilator code in the whole-circuit benches and draws nothing there. Its own leakage at tt, by OpenSTA's power report of the routed netlist with the typical library and the flow's parasitics, is 2.17 nW, about 1.2 nA from vccd (flow bench, run 38408ab, routed sequencer).

The standby current is the average of the vdda current from 3 to 5 us after done. It is 2.41 nA at tt against at most 200 nA, 24.5 nA at ff_hot against the stretch limit of 1 uA, and 18.7 nA at fs_hot (load bench, run 38408ab, extracted core). At ff_hot 10 nA of it is the subthreshold leakage of the coarse switch's lvt nfet, which after done stands between wlx at vdda and wlc at vssa. The kit buffers draw 0.18 nA from vccd in standby at tt and 12.3 nA at ff_hot. From 5 to 5.9 us after done the vdda current has moved by at most 0.66 nA (row standby_settled, ss_cold), so every node has settled when it is taken. After done the bias resistor is open and vbn is at vssa, so the park of the unselected bitlines has no bias, the selectlines, both wordline rails and the sense inputs are parked at vssa, and the sense output node is held at vssa. Two milliseconds after done the sense output is at most 49 uV (senseidle, run 38408ab, sf_cold, extracted). Off pfets that leaked most at ff_hot are drawn at l=0.25.

Real-number model
-----------------

The real-number model (maaload_model) is SystemVerilog around the sequencer's own RTL, which it instantiates unchanged. It models the timing unit as three phases and the array as a current law, takes vdda and vccd as real inputs and returns done and word[63:0].

Each phase is a fixed logic delay plus the ramp of one delay stage, C (vdda - V_switch) / (r I_bias), where r is the stage's mirror ratio and I_bias = (vdda - V_GS) / (R s) is the bias current through the resistor R. The factor s is the resistor's R(T)/R(25 C), 1 unless a bench applies the kit's temperature law. The start and the precharge use the second stage and the evaluate the first, and the two non-overlap gaps are one fixed length. The model holds the timing unit in precharge under reset and after done, and also while the bias has no headroom or vccd is below 1.28 V, the lowest supply of the kit's sky130_fd_sc_hd timing libraries. A cell's read current is an EKV interpolation in the floating gate's source-gate voltage during the read, V_SG = k (vdda - wlr) - g x, where x is the cell's floating-gate offset. A bit reads 1 where the selected cell's current exceeds the trip ratio times the current of its row's reference cell.

Every corner-dependent parameter of the model is a plusarg, and a missing one stops the simulation. The load bench runs, at each corner and word that it loads and through the same netlists as its whole-circuit load, a timing-unit deck for R, V_GS, the stage capacitances, switching levels and logic delays, the cell bench for k, g and the read-level drop and for the EKV law fitted through the five read currents, and the trip search of the read-path bench, at the phases of its own timing unit, for the trip ratio. It then loads the same word on the model and on the transistors, for the row model_load_time, which allows the model's load time to differ from the transistors' by at most 10% at every corner. In run 38408ab the model's load time was within 3.1% of the transistors' at every corner and word, the largest difference being at ff_hot (30.0 us against 29.1 us), and within 0.03% at ss_cold (58.33 us against 58.35 us). At tt it was 38.15 us against 37.34 us, with a start of 0.307 us against 0.294 us (load bench, checkerboard, extracted core for the block runs and the transistors). The model is slower where it differs most. Its phases come from the first cycle of the timing unit alone, and the cycles of the whole circuit run shorter on average: at tt the rising edges of clk in the load bench are 0.569 to 0.596 us apart, against 0.595 us for the timing unit alone (run 38408ab). Which of the unit's loads in the macro or the settling after its first cycle makes the difference has not been separated. The model read every word with no bit error at every corner.

The planted bias fault, half the resistor's segments, moves the model as well as the circuit, because the model's bias current comes from the block run of the faulty timing unit. On a copy of commit 0879ec3 with that patch applied, the block runs of the model bench of that commit, which the load bench now makes, gave a model load time of 21.3 us at tt, 33.1 us at ss_cold and 16.5 us at ff_hot, against 38.1, 58.3 and 30.0 us without it (block runs without the whole-circuit load, run outside CI, extracted core for the block runs).

The parameters at tt, from the load bench's block runs on the extracted read core, are kept for the logic bench with their generator (make model-args).

Load time over supply and temperature
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The figure shows the model's load time at tt over vdda from 1.5 to 1.98 V and from -40 to 105 C, with the model's parameters taken from block runs at each point (make model-sweep). Solid lines apply the temperature law of res_xhigh_po that ngspice leaves out, dotted lines take the resistor as simulated, and the horizontal line is the 80 us limit. The points are listed in model_sweep.csv beside this page (run on commit 4dd470f, whose model and timing unit run 38408ab keeps). The longest load with the resistor's temperature law is 55.1 us at 1.5 V and -40 C, and without it 47.8 us at the same point.

.. figure:: model_sweep.png

   Load time of the real-number model at tt over supply and temperature.

Logic
-----

The sequencer is the only logic. It acts on the rising edge of clk and on reset.

.. list-table:: Registers
   :header-rows: 1

   * - register
     - width
     - reset value
     - function
   * - count
     - 6
     - 0
     - bit being read. It advances on every rising edge of clk until done.
   * - bits
     - 64
     - 0
     - output register. bits[count] takes dout on each rising edge of clk.
   * - done
     - 1
     - 0
     - set on the rising edge of clk that stores bit 63, and held until reset

rd_en is decoded from reset and the done register alone (not reset and not done), so it cannot glitch. row is the one-hot code of count[5:2] while rd_en is high and zero otherwise, col is the one-hot code of count[1:0], and word is bits once done is high and zero before. In the whole-circuit benches the sequencer runs inside ngspice through d_cosim and Verilator, and its outputs reach the array through sky130_fd_sc_hd__buf_2 cells at transistor level on vccd. The bridges into the sequencer pass an edge on 1 ps after the time point that crosses their threshold, so that ngspice cannot reject the step that reaches the sequencer's clk event after the sequencer has taken it. The load bench counts every co-simulation desync after reset release and fails a load on what can change the word: an edge counted twice or missed, a clk edge taken inside an interval that the analog run undid, or a stored bit unlike dout at its edge (rows cosim_sync and cosim_sync_programmed). Run 38408ab printed no desync in its eleven loads. With the bridges' default 1 ns delay the same loads took clk edges inside undone intervals at ss_cold and sf_cold, and a load at tt with ``set xtrtol=7`` gave 20 such faults and four wrong bits (note Co-simulation desyncs and the row change).

The sequencer is checked by a self-checking testbench around the real-number model, in Verilator, with the model's parameters at tt (make model-args). It runs nine loads, each after a 3 us reset: the checkerboard word and its inverse, all cells programmed, all virgin, three fixed-seed pseudo-random words, a checkerboard load that reset cuts during the evaluate of bit 21, and a whole load after the cut. For each load it checks the word at done against the stored pattern, that word[63:0] is zero at every change before done and under reset, that done rises once after exactly 64 rising edges of clk, and that nothing changes after done. A reset test in Icarus starts the sequencer alone and inside the model with unknown inputs, asserts reset and counts every output bit that is unknown.

The sequencer goes through the stock OpenROAD flow on sky130hd by one short script (flow bench), repaired and timed with the slow library at 1.44 V and -40 C, the kit's nearest below the 1.5 V floor, and the fast library at 1.95 V and -40 C, with a 5% derate. The SDC clock is 100 ns, shorter than the shortest precharge of 125 ns that the row precharge holds at every corner (104 ns with the resistor's temperature law at 105 C). dout is constrained as stable from 5 ns before each rising edge of clk for a whole precharge, reset as released a whole phase before the first edge, and the outputs must settle within the first 10 ns of the precharge that follows an edge. The die is 98.4 um square and holds 550 cells, 108 of them taps, at 50% utilisation.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - run 38408ab
   * - logic_bench
     - failures of the self-checking bench around the model, 51 checks
     - 0
     - 0
   * - logic_reset
     - unknown outputs after reset, Icarus, 172 output bits
     - 0
     - 0
   * - flow_setup_slow
     - setup slack, slow library, 5% derate
     - at least 0 ns
     - 2.16 ns
   * - flow_hold_slow
     - hold slack, slow library, 5% derate
     - at least 0 ns
     - 1.41 ns
   * - flow_setup_fast
     - setup slack, fast library, 5% derate
     - at least 0 ns
     - 4.54 ns
   * - flow_hold_fast
     - hold slack, fast library, 5% derate
     - at least 0 ns
     - 0.054 ns
   * - flow_route
     - detailed-route violations
     - 0
     - 0
   * - flow_antenna
     - antenna violations after routing
     - 0
     - 0

Layout
------

The read core is drawn by one short Magic script for each cell, with the kit's device generators. The other blocks are not drawn yet, so the area of the whole macro is not known. The sizes below are the bounding boxes of the cells' GDS, read with KLayout from a build of the layout scripts on the main branch, and the drawn-cell configuration of run 38408ab gives the same areas.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - height
     - area
     - devices matched
     - extracted wiring
   * - otp_column
     - 6.6 um
     - 163.8 um
     - 1081 um2
     - 48
     - 252.9 fF
   * - sense_amp
     - 56.6 um
     - 25.3 um
     - 1432 um2
     - 24
     - 136.6 fF
   * - timing_unit
     - 93.1 um
     - 17.9 um
     - 1669 um2
     - 63
     - 156.7 fF

In run 38408ab each cell has no violation in Magic's full rules or in the kit's KLayout deck, and netgen matches it with its schematic (devices and ports). Extraction is capacitance only, and the planted missing contact in the sense amplifier is caught by LVS. The same drawn column serves as the four data columns and the reference column. Each column has a dummy row at each end, and the floating gates are labelled in its top cell so that the benches' initial conditions reach them. The sense amplifier's mirror devices are split into two fingers each and interdigitated with their diodes between dummies, and the data and reference rows are the same drawing in the same orientation. The timing unit has its logic in one row above the ten segments of its bias resistor.

.. figure:: layout/otp_column.png
   :width: 30%

   otp_column, 6.6 um by 163.8 um.

.. figure:: layout/sense_amp.png

   sense_amp, 56.6 um by 25.3 um.

.. figure:: layout/timing_unit.png

   timing_unit, 93.1 um by 17.9 um.

Known limits
------------

The stored state is set at tt on the extracted column. Read in order from row 0, the programmed-to-virgin ratio falls from 10.11 to 9.99 over the sixteen rows, because the floating gates of rows still waiting drift by about 2 mV after rd_en rises, and read each as the first row it is 10.135 everywhere but row 0 (10.112), whose floating gate couples less to the selectline (make cases, extracted column, note First row of the stored-state characterisation). The stored state is a bench model of initial floating-gate voltages. The macro has no program or verify path, and charge loss is not modelled.

ngspice leaves out the temperature coefficient of res_xhigh_po, so the bias resistor keeps one value at every temperature in simulation. Only the row load_time_derated, the phases of the readpath and wordline benches, the minimum reset width and the solid lines of the model sweep apply the kit's law. The derated load time is 69.5 us at ss_cold (timing bench, run 38408ab, extracted).

Only the three drawn cells are extracted, with capacitance only. The row drivers, the column mux and the kit's buffers are schematics with estimated wire loads and junction areas. The antenna rules were not run on the drawn cells.

No noise figure has been made. ngspice's devices are silent in transient, and the sense decision has no estimate from a noise analysis.

The runs are longer than aimed. On the 8-core machine of these runs a whole-circuit load at tt takes 6.09 min of one core (deck of commit d5b3eb2), 15% more than the load of commit 8a3a49b beside it, because of the row drivers' logic that keeps the two switches of wlx apart. The whole CI took 156.6 core-minutes for commit d5b3eb2, whose trip search still held the row drivers in its deck, against 106.3 for commit 8a3a49b run just after it, and 126.1 for commit 38408ab run after those. Runs of one commit spread by about 25% on that machine. The same CI of an earlier release cost about 3.2 times as much on the machines of the earlier runs, where this one would need well over the 200 core-minutes that CI allows. The trip search that gives the margin in sigma costs 1.5 s of one core a readpath run, about 6.4 core-minutes over the 255 runs. The note Whole-circuit load run time tells what was tried.

The energy of a bit is 7.95 pJ at tt on the checkerboard, from vdda and vccd, against an aim of 5 pJ. It was 7.29 pJ before the switches of the shared wordline node were kept apart, whose logic now draws about 0.4 uA. What is left is the data mirror's copy outside evaluate, the reference branch, the rails' sinks, the switching of the timing unit and that logic (notes Supply current of the parked columns and Break before make on the shared wordline node).
