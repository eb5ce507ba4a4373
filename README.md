# maaload

maaload is a self-timed OTP trim loader for the 1.8 V domain of a SKY130 power-management chip. At power-up it reads a 64-bit calibration word from single-poly PMOS OTP cells and hands it to the chip's reference, oscillator and current-limit trims, with no clock from outside. Each bit compares the selected cell with the reference cell of its row, whose floating gate sits midway between the programmed and virgin states. A timing unit of its own, an SR latch closed through two current-starved delay stages, gives each bit one precharge and one evaluate phase and stops after bit 63.

This release centres the sense amplifier's trip in the read window and gives the read margin in sigma, sets the stored state on the drawn column, and keeps the two switches of the shared wordline node apart. The reference mirror copies 0.69 of the reference current, which puts the trip at 0.85 to 0.92 of the reference on a window centre of 0.86 to 0.87 at every corner. The read-path bench searches the trip after each of its runs, at the phases of its own timing unit and against the drawn reference cell, and over its 50 mismatch samples at each corner the nearer side keeps at least 8.7 sigma of margin. `make cases` characterises the stored state on the extracted column, where the programmed cell reads ten times the virgin one at tt. The coarse and fine switches of the wordline node never close together, the fine one opening when sae falls, so a row may change with pre's edge, and the read-level rail settles inside the derated precharge at every corner and crossing. The read-path bench also reads the first cell of a new row after a change of data, both ways.

The macro is SPICE on the kit's devices. The sense amplifier, the timing unit and the OTP column are drawn by short Magic scripts with the kit's device generators, clean in Magic's and KLayout's DRC and matched by netgen, and every whole-circuit row is judged on their extracted netlists. The sequencer is SystemVerilog that runs inside ngspice through d_cosim and Verilator, and its model, its own testbench, its OpenROAD flow and the datasheet (doc/datasheet.rst) are described there. The row drivers share one wordline node. The read-level rail lets go of it when evaluate ends and takes it back only after the coarse rail has let go after pre falls, so a row that changes with pre's edge never reaches the read level, and the timing unit's latch pulses last until their stage has recovered, so no simulator step can lose them.

## Block diagram

```
 reset ─┬──────────────────────────────────────────┐
        v                                          v
  ┌─────────────┐  clk (= pre)            ┌──────────────────┐  word[63:0]
  │ timing_unit │────────────────────────>│ sequencer        │──────────> trims
  │ latch, two  │<───────── done ─────────│ counter, decoder │──> done
  │ starved dly │  pre, sae               │ output register  │
  └─────────────┘───────────┐             └──────────────────┘
        │ vbn, pre          v                  ^ dout   │ row[15:0] col[3:0] rd_en
        │            ┌───────────┐ sin, sref ┌────────────┐ bl[3:0], blr  ┌────────────────┐
        │            │ sense_amp │<──────────│ column_mux │<──────────────│ otp_column x5  │
        │            └───────────┘           │            │──────────────>│ 4 data, 1 ref  │
        │                                    └────────────┘ sl[3:0], slr  │                │
        │                         ┌──────────────────┐  ^ sl              │                │
        └────────────────────────>│ row_drivers      │──┘  wl[15:0]      │                │
                                  │ wlx on wlc / wlr │──────────────────>│                │
                                  └──────────────────┘                   └────────────────┘
```

| block | file | drawn by | contents |
|---|---|---|---|
| otp_column | cells/otp_column.spice | layout/otp_column.tcl | one bit cell (access, floating-gate and coupling pfets) stepped sixteen times on one bitline, with a dummy row at each end; the same drawn column serves as the four data columns and the reference column |
| row_drivers | cells/row_drivers.spice | | 16 wordline drivers on one shared node wlx, the read-level rail wlr and the coarse rail wlc with sinks kicked by the dump, the two switches of wlx as a non-overlapping pair, the shared selectline switch, the bias detector |
| column_mux | cells/column_mux.spice | | 4:1 transmission gates, a selectline switch for each data column, always-on twins of both for the reference column, unselected bitlines parked on a node held by a quarter of the timing bias, sense inputs parked while rd_en is low |
| sense_amp | cells/sense_amp.spice | layout/sense_amp.tcl | current-mirror comparator with precharge, enable and an output node parked by done, the reference copied at 0.69 so that the trip sits at the read window's centre; mirror pairs interdigitated with dummies |
| timing_unit | cells/timing_unit.spice | layout/timing_unit.tcl | SR latch, two current-starved delay stages whose outputs are the latch pulses, res_xhigh_po bias, stop on done |
| maaload | cells/maaload.spice | | the level above, with the kit's sky130_fd_sc_hd__buf_2 cells on vccd between the sequencer and the array |
| sequencer | rtl/sequencer.sv | flow/ (OpenROAD, sky130hd) | 6-bit bit counter, row and column decoder gated by rd_en, 64-bit output register held at zero until done |
| maaload_model | rtl/maaload_model.sv | | real-number model of the macro around the sequencer: phases from the bias current, stage capacitance and switching level, bits from an EKV read-current law |

## Results

Figures come from the `signoff run` of both configurations that CI made of commit 38408ab on 2026-12-22 (`.ci/run` on a clean clone), whose circuits and benches this release keeps; both ended in SIGNOFF PASS. The worst corner and word are named. "Extracted" means the three drawn cells from their extracted netlists (capacitance only) and nothing else in the circuit; "extracted core" means the drawn sense amplifier, timing unit and OTP column extracted, with the row drivers, the column mux and the kit buffers as schematics. Words are those of the load bench: 0 the checkerboard, 1 its inverse, 2 every data cell programmed. Mismatch rows use 50 fixed-seed samples at each of the five corners.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| word loaded with no bit error, tt (load_typical) | 0 | 0 | tt, words 0 and 1 | extracted core | met |
| checkerboard and inverse words, every corner (read_word) | 0 | 0 | five corners, words 0 and 1 | extracted core | met |
| every data cell programmed, tt (load_programmed) | 0 | 0 | tt, word 2 | extracted core | met |
| reset release to done (load_time) | 80 us | 58.35 us | ss_cold, word 0 | extracted core | met |
| reset release to first evaluate (timing_start) | 2 us | 0.498 us | ss_cold, word 1 | extracted core | met |
| timing-unit edges after done (timing_stop) | 0 | 0 | every corner | extracted core | met |
| supply current during the load (supply_current) | 15 uA | 9.14 uA | tt, word 2 (7.53 uA word 0) | extracted core | met |
| standby current (standby_current) | 200 nA | 2.41 nA | tt | extracted core | met |
| standby current, hot (standby_current_hot, stretch) | 1 uA | 24.5 nA | ff_hot | extracted core | met |
| mismatch reads, shifted cells (read_margin) | 0 wrong | 0 of 250 | every sample | extracted core | met |
| trip of the sense amplifier from the read window's log-centre, share of the half window (sense_trip) | at most 50% | 10.2% | ff_hot | extracted core | met |
| read margin, programmed side, spread over mean over 50 samples (margin_sigma_programmed) | at most 1/7 (7 sigma) | 0.099 (10.1 sigma) | sf_cold | extracted core | met |
| read margin, virgin side, spread over mean over 50 samples (margin_sigma_virgin) | at most 1/7 (7 sigma) | 0.115 (8.7 sigma) | ss_cold | extracted core | met |
| drawn sense amplifier decides shifted cells (core_read) | 0 wrong | 0 | every corner | extracted | met |
| drawn timing unit starts after reset (core_start) | 2 us | 0.496 us | ss_cold | extracted | met |
| shifted cells of the drawn column against the reference (core_column) | at least 0 | 33.3 mV | sf_cold | extracted | met |
| reference cell current (reference_current) | at least 0.2 uA | 0.651 uA | ss_cold | extracted core | met |
| programmed cell current (programmed_current) | 1 to 3 uA | 2.00 uA | tt | extracted core | met |
| gate-referred margin of a shifted cell (gate_margin) | at least 16 mV | 33.3 mV | sf_cold | extracted core | met |
| leakage of 15 unselected cells (column_leakage) | at most 10% | 1.64% | ff_hot | extracted core | met |
| wlr step on a row change, row with pre's edge (wordline_step) | at most 20 mV | 0.86 mV | ff_hot | extracted core | met |
| wlr settling on a row change (wordline_settle) | at most 125 ns | 0 ns, never out of its band | every corner | extracted core | met |
| derated precharge left after wlr settles (wordline_settle_derated) | at least 0 | 154.4 ns | ff_hot | extracted core | met |
| start of the read-level rail after bias starts (rail_start) | at most 2.5 us | 2.30 us | ss_cold | extracted core | met |
| load time derated by R(T)/R(25 C) (load_time_derated) | at most 80 us | 69.5 us | ss_cold | extracted | met |
| precharge phase (precharge) | at least 125 ns | 185.1 ns | ff_hot | extracted | met |
| timing-unit edges after done, unit alone (timing_quiet) | 0 | 0 | every corner | extracted | met |
| shortest latch pulse at half rail (timing_pulse) | at least 10 ns | 22.8 ns | ff_hot | extracted | met |
| smallest latch pulse peak against vdda (timing_pulse_swing) | at least 95% | 104.2% | ff_hot | extracted | met |
| shifted cells read with no mismatch, first read after rd_en, both steps across a column change and across a row change (read_nominal) | 0 wrong | 0 | every corner | extracted core | met |
| precharge left after the sense input settles, column and row changes (sense_settle) | at least 0 | 33.0 ns | ff_hot, row change | extracted core | met |
| word bits reaching the trims before done (word_quiet) | 0 | 0 | every corner | extracted core | met |
| sense output 2 ms after done (sense_parked) | at most 0.1 V | 49 uV | sf_cold | extracted | met |
| co-simulation faults that can change the word (cosim_sync, cosim_sync_programmed) | 0 | 0, and no desync | every corner and word | extracted core | met |
| standby current drift, 3-5 us against 5-5.9 us after done (standby_settled) | at most 10 nA | 0.66 nA | ss_cold | extracted core | met |
| model load time against the transistors (model_load_time) | at most 10% | 3.07% | ff_hot, word 1 | model against extracted core | met |
| self-checking bench of the sequencer around the model (logic_bench) | 0 | 0 failures in 51 checks | | model | met |
| unknown outputs after reset, Icarus (logic_reset) | 0 | 0 of 172 bits | | RTL | met |
| setup slack, slow library, 5% derate (flow_setup_slow) | at least 0 | 2.16 ns | ss_n40C_1v44 | routed sequencer | met |
| hold slack, slow library (flow_hold_slow) | at least 0 | 1.41 ns | ss_n40C_1v44 | routed sequencer | met |
| setup slack, fast library (flow_setup_fast) | at least 0 | 4.54 ns | ff_n40C_1v95 | routed sequencer | met |
| hold slack, fast library, rows no earlier than 0.8 ns after clk (flow_hold_fast) | at least 0 | 0.054 ns | ff_n40C_1v95 | routed sequencer | met |
| detailed-route violations (flow_route) | 0 | 0 | | routed sequencer | met |
| antenna violations after routing (flow_antenna) | 0 | 0 | | routed sequencer | met |

sense_settle is 33.0 ns at ff_hot, set by the row change to a shifted virgin cell after a programmed one, which the read-path bench now reads (note Row changes in the read-path bench). The margin rows divide each side's mean read margin by its spread, so 1/7 leaves 7 sigma. The table Read margins in doc/characteristics.rst gives both sides at every corner.

Other figures of the same run, which no row bounds:

| figure | value | where | from |
|---|---|---|---|
| supply current during the load, words 0, 1 and 2 | 7.53, 7.55 and 9.14 uA | tt | extracted core |
| vccd current of the kit buffers during the load, in standby | 0.037 uA, 0.18 nA | tt, word 0 | extracted core |
| energy a bit from vdda and vccd (aim 5 pJ, missed) | 7.95 pJ, 7.91 of it from vdda | tt, word 0 | extracted core |
| energy a bit, every data cell programmed | 9.67 pJ | tt, word 2 | extracted core |
| leakage of the sequencer, OpenSTA power report with the typical library | 2.17 nW | tt | routed sequencer |
| lag of the array's column select after pre | 0.3 to 1.8 ns | every corner | extracted core |
| sense trip against the reference current, window centre | 0.85 to 0.92, 0.86 to 0.87 | every corner | extracted core |

The three planted faults of signoff/maaload.toml are caught (bias_segments by precharge at 87.6 ns, reference_ratio, a mirror copied at twice its width, by sense_trip at 89 to 106%, terminal_count by the logic bench with 13 failures), and the missing contact of signoff/read_core.toml by LVS. The three drawn cells have no DRC error in Magic or in the kit's KLayout deck and match their schematics in netgen. At the crossings outside the five corners, now with slow process, 1.5 V and 105 C with the passives high among them (`make crossings`, the page Crossings in doc/, run on commit aa85456, whose circuits and benches this release keeps, with the stored state 1 to 2 mV above today's), no block missed a row.

Before the change of the selectlines a load at tt drew 9.75 uA on the checkerboard and 14.04 uA with every data cell programmed, close to the 15 uA limit, because the three unselected cells of the read row conducted into the bitline park for the whole load (note Supply current of the parked columns). The word with every data cell programmed still meets 15 uA at 6.47 uA a programmed cell (14.89 uA, a load at tt outside CI with only the programmed offset changed), so the bound of programmed_current, 3 uA, stays the binding one.

At tt the timing unit starts 0.29 us after reset release and runs the 64 cycles in 37.3 us (load bench, tt, extracted core). Reset must be held for at least 3 us, which covers the start of the read-level rail at the slowest corner with the resistor's temperature coefficient that ngspice leaves out.

The load bench takes the model's parameters at each corner and word from its own runs of the timing unit, the cells and the sense amplifier, through the same netlists as its whole-circuit load, then loads the word on the model and on the transistors. The model read every word with no bit error at every corner, and at tt it took 38.15 us against 37.34 us. The planted bias fault moves the model too: with it applied to a copy of commit 0879ec3 the model loaded in 21.3 us at tt (block runs only, outside CI). Over 1.5 to 1.98 V and -40 to 105 C at tt the model's longest load is 55.1 us at 1.5 V and -40 C once the resistor's temperature law is applied (`make model-sweep`, doc/model_sweep.csv, commit 89edaef).

The logic bench runs the model with its parameters at tt under Verilator, for the checkerboard, its inverse, all programmed, all virgin and three pseudo-random words, and for a load cut by reset and the load after it. The sequencer goes through the stock OpenROAD flow on sky130hd (the flow bench) with the slow library at 1.44 V and -40 C, the fast one at 1.95 V and -40 C, and a 5% derate, on a 100 ns clock that is shorter than the shortest precharge. Its die is 98.4 um square and holds 550 cells, 108 of them taps, at 50% utilisation.

### Run time

| run | CPU time of one core | aim |
|---|---|---|
| one load, tt, commit d5b3eb2 | 6.09 min | |
| one load, tt, commit 8a3a49b, beside it | 5.28 min | |
| one readpath sample, tt, commit d5b3eb2: phases, read, trip search with the row drivers in its deck | 1.0, 3.9 and 3.5 s | |
| the same, commit 8a3a49b: phases and read | 1.2 and 2.5 s | |
| the trip search with the wordline and selectline held at the read's levels (this release) | 1.5 s, about 6.4 core-minutes over the 255 readpath runs | at most 10 core-minutes for the margin in sigma, met |
| CI, whole, commit d5b3eb2 | 156.6 core-min (153.8 user, 2.8 system), 22.3 min wall | |
| CI, whole, commit 8a3a49b, run just after it | 106.3 core-min (104.4 user, 1.9 system), 16.1 min wall | |
| CI, whole, commit aa85456 (the circuits of d5b3eb2), an earlier run | 120.7 core-min (118.1 user, 2.5 system), 17.7 min wall | |
| CI, whole, commit 38408ab, this release's circuits and benches, after the two above | 126.1 core-min (123.8 user, 2.4 system), 18.3 min wall | |

All on one 8-core machine (nproc 8). The loads and readpath decks are those that the CI runs wrote, rerun with ngspice under `/usr/bin/time`, old and new side by side; the CI runs are `.ci/run` on clean clones under `/usr/bin/time`. Runs of one commit spread by about 25% on this machine, so only a pair run one after the other compares two commits. Each load got 15% dearer with the row drivers' logic that keeps the two switches of wlx apart, and each readpath sample's read pass by about 1.4 s, with two more periods for the row changes. The CI of commit f08cc22 took 320 to 347 core-minutes on the machines of the earlier runs, so this release stays over the 200 that CI allows there. signoff/pending lists it (ci_time, load_run_time), with what was tried.

## Use

signoff, the sign-off command installed on this machine, is a tool the project needs. Only a run that ends in SIGNOFF PASS is signed off. Every row not yet met is listed, with its best figure and the reason, in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the sequencer library and the drawn cells and runs one whole-circuit load of the checkerboard at tt (4 to 15 minutes of one core), with a line each minute while it runs, and ends with the loaded word beside the stored one, the load time and the supply currents |
| `make layout` | draws sense_amp, timing_unit and otp_column with Magic into build/gds/ |
| `make pictures` | writes the pictures of the drawn cells in doc/layout/ from their GDS, with `klayout -zz` (KLayout on PATH, nothing else) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.rst |
| `make cases` | characterises the stored state at tt on the extracted column, through the stored_state bench of signoff/cases.toml (about 3.5 minutes of one core), and writes tests/cases/ |
| `make waveform` | runs readpath at tt and plots the first read of a new row (pre, sae, the wordline and wlr, sin and sref, dec, dout) to doc/bit_waveform.png, with matplotlib as for `make model-sweep` |
| `make model` | builds the real-number model with its testbench top (Verilator) |
| `make model-args` | writes the model's parameters at tt from the load bench's block runs to tests/cases/model_typical.args |
| `make model-sweep` | runs the model over supply and temperature at tt and writes doc/model_sweep.csv and doc/model_sweep.png. It plots with matplotlib in /usr/bin/python3, which Debian's python3-matplotlib provides: `apt-get install python3-matplotlib` first |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run` on signoff/read_core.toml and signoff/maaload.toml, and prints signoff/pending |

`make test` is what CI runs (.ci/run).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| layout/ | one Magic script per drawn cell, and the make rules that run them |
| rtl/ | the sequencer, its d_cosim wrapper, the real-number model and their build |
| flow/ | the sequencer's OpenROAD design configuration, its SDC and the hook that reports slack at each corner |
| benches/ | ngspice testbenches, each printing `name = value`; the load bench with the model's block runs and its co-simulation check, the read-path bench with its trip search (sensetrip), the wordline bench with its own timing unit's phases, the model sweep, the waveform plot, the logic and flow benches, the module that assembles and runs their decks (decks.py), and the generator of the datasheet's characteristics |
| sizing/ | gm/ID and delay tables from ngspice sweeps (`make sizing`), and the stored-state characterisation (`make cases`) |
| crossings/ | the configuration and runner of the crossing runs |
| tests/ | the project's own tests, the planted faults in tests/faults/, and in tests/cases/ the generated stored state, word patterns and the model's parameters at tt |
| signoff/ | the two sign-off configurations, the stored state's characterisation configuration (cases.toml, not run by CI), the locked limits and the pending list |
| doc/ | the datasheet with its generated characteristics and the model sweep, the design review table, the crossing results, the pictures of the drawn cells, and in doc/notes/ a note on each design failure met |
