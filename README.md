# betal

betal is a self-calibrating 915 MHz differential band-pass filter for the sub-GHz receiver of a
wireless microcontroller, on SKY130. It sits between the off-chip balun and the mixer and rejects
the image. The resonator is a pair of grounded active inductors, each a two-transistor gyrator,
loaded by a MIM capacitor and by the mixer. A 5-bit current DAC sets the gyrator transconductance
and so the centre. After reset, a small state machine turns the tank into an oscillator, counts
its divided cycles against the 50 MHz reference, binary-searches the DAC code and hands the
filter back to the Q code on its pins.

```
                +--------------------------- betal_top ---------------------------+
inp, inn ------>| gm: 2 x 50 ohm res_high_po to vcm, PMOS pair --> tankp, tankn --|--> outp, outn
(100 ohm src)   |     (muted onto a dummy pair during the search)    |            |    (200 fF each)
                | core: gyrator x2, tank MIM, qcell, calcell, dac    |            |
                | sense (tank to CMOS) --> div2 --> div2 ------------+------------|--> div_clk
iref (10 uA) -->| bias                                                            |
                +----------^------------------------------------------------------+
                           | dac[4:0], q[2:0], cal_en, mute (sky130_fd_sc_hd__buf_2)
clk (50 MHz), rst_n, --> betal_cal (SystemVerilog, d_cosim in simulation) --> done, cal_fail
q_code[2:0], div_clk
```

## Results

The core (gyrator pair, tank capacitor, Q cell, calibration cell and DAC) is drawn in Magic and
every bench simulates its capacitance extraction, while the input transconductor, bias, sense and
dividers are schematics. The figures come from the clean-clone CI run of commit 2b42af1 (`bash
.ci/run`, 2026-12-25 15:02 to 15:41 UTC) at the four locked corners, tt (1.80 V, 27 C), ss_cold
(1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), and at the project corner
ff_hot (ff, 1.62 V, 85 C, passives high). The [datasheet](doc/datasheet.rst) gives every row at
each corner, the model's records and the main curves.

| Row | Limit | Result (worst) | Source | Status |
|---|---|---|---|---|
| Centre after calibration, tt | at most 4 % | 1.36 % | extracted core | met |
| Centre after calibration, every corner | at most 4 % | 1.74 % (ff_cold) | extracted core | met |
| Centre over 8 mismatch samples, tt | at most 4 % | 3.81 % (sample 4) | extracted core | met |
| Calibration time after reset | at most 2.5 us | 2.35 us | extracted core | met |
| Power in filter mode, tt | at most 20 mW | 1.91 mW | extracted core | met |
| Gain at centre | at least 6 dB | 10.5 dB (ff_hot) | extracted core | met |
| -3 dB bandwidth, Q code 4 | 30 to 120 MHz | 65.2 to 105.2 MHz (ss_cold, ff_hot) | extracted core | met |
| S11 at 915 MHz | at most -10 dB | -21.6 dB (ff_cold) | extracted core | met |
| Supply rejection, 30 samples, tt | at least 30 dB | 40.7 dB (sample 25) | extracted core | met |
| Supply rejection, 30 samples, the other corners | at least 30 dB (project row) | 38.8 dB (ff_cold, sample 25) | extracted core | met |
| Supply rejection, 30 samples, every corner | at least 30 dB (project row) | 35.9 dB (ff_hot, sample 11) | schematic core | met |
| Step decay, Q code 7, 10 samples | at most 0.5 | 0.12 (ss_cold) | extracted core | met |
| Start-up of the calibration oscillation | at most 150 ns | 22.6 ns (ff_hot) | extracted core | met |
| Model centre against transistors, 32 codes | at most 2 % | 0.23 % (ff_hot) | model against the extracted core | met |
| Logic bench around the model's tank tables | no failed check | 0 | RTL, Icarus | met |
| Reset test, unknown outputs | none | 0 | RTL, Icarus | met |
| Setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.142 ns and 0.133 ns | routed logic, OpenROAD | met |
| Routing violations | none | 0 | routed logic, OpenROAD | met |
| Offset from d = -2.65 %, codes 0, 16, 31 | at most 1 % (project row) | 0.93 % (ss_cold) | extracted core | met |
| Headroom, filter mode and calibration | at least 150 mV (project row) | 167.3 mV (ss_cold) | schematic core at the extracted core's trim code | met |
| Routed netlist in the logic bench | no failed check (project row) | 0 | routed netlist, Icarus | met |
| Centre with a -30 dBm carrier, tt | at most 4 % | 2.22 % | extracted core | met |
| No reference current, tt | ends by 2.5 us with cal_fail | 2.35 us, cal_fail high | extracted core | met |
| Noise figure (stretch) | at most 15 dB | 34.0 dB | extracted core | missed, listed |
| Input P1dB (stretch) | at least -30 dBm | -26.0 dBm on the extracted core, -31.5 dBm on the schematic | extracted core; schematic core | met on the extracted core, missed on the schematic that the row names |
| Core bandwidth, signoff/core.toml | 30 to 120 MHz | 65.2 to 89.6 MHz (ss_cold, ff_cold) | extracted core | met |

The Source column says which netlist each figure was simulated on. signoff's own table
(build/signoff/betal/spec/table.md) labels every transistor row of this configuration "met on the
schematic", because its kind (models) has no drawn cells, even where the run simulated the
project's extraction of the core; the run folder's cells.spice shows which netlist went in.

The supply bench runs on the drawn core and on a schematic copy of the core. Each trims the filter
by the same AC search as the filter bench and prints the tank's common-mode gain from vdd beside
the rejection: -22.5 to -24.2 dB on the drawn core and -17.4 to -19.2 dB on the schematic over
the 30 samples at every corner in that run. X's source runs from a supply filtered inside each
gyrator, the tails carry capacitors to vss and the M1 gates share a node that follows the tank's
common mode, so the rejection holds on both netlists without cancelling the wiring's couplings
(design notes, supply rejection on the schematic).

The compression row names the schematic, and it is met only on the drawn core: `signoff sim
signoff/betal.toml compression --corner tt --schematic` on commit 2b42af1 gives -31.5 dBm, with
the schematic core at trim code 6, against -26.0 dBm on the drawn core in the CI run.

In the same run `signoff run signoff/core.toml` (the core drawn, every other block schematic) gave
SIGNOFF PASS: DRC clean in Magic and KLayout, LVS matched in netgen and the planted Q-cell wiring
slip caught. Its area figure is 64,557 um^2. The three planted faults of signoff/betal.toml were
caught: the uncrossed Q cell takes the bandwidth to 192.8 to 237.6 MHz, dac[3] and dac[4] swapped
take the model's error to 14.1 to 17.3 %, and the inverted count compare fails 139 checks of the
logic bench.

![Filter response](doc/filter_response.png)

![Core layout](doc/core_layout.png)

The calibration oscillation is held by a regulated calibration cell whose amplitude detectors sit
behind a preamp, and TARGET is computed in betal_cal from the design offset d = -2.65 %, the
middle of the offsets the startup bench gives on the drawn core over codes, corners and their
crossings, and half a mid-range LSB. The headroom bench prints the headroom in each mode and the device that sets it,
and the cal bench prints the div_clk period spread inside each counting window. The crossings of
the corners (ss and ff with the passives against the transistors, ss at 85 C and 1.62 V with
passives low, sf and fs) were run outside CI on the schematic, on the drawn core after the supply
bypass, and on the drawn core of commit 2b42af1. In that last run every row held in the nominal
runs, and supply rejection was at least 39.5 dB on the drawn core and 36.9 dB on the schematic
in the worst of 30 samples. Over 8 mismatch samples of the cal bench the centre stayed within
3.49 % at ff, -40 C, 1.98 V, but one sample at ss, -40 C, 1.62 V with passives low ended 6.31 %
high (5.46 % by a fit of its ring): its amplitude loop held 50 mV a side where the nominal run
holds 38, and the calibration oscillation ran 7.6 % under the filter centre. No row runs mismatch
at a crossing; the case is open in the design notes (Crossings), beside the cal bench's ring
baseline, which it averages while the calibration ring still dies and which moves its centre
reading by up to 2.2 % in the runs read; the worst mismatch sample at tt, 3.81 % in the table, is
1.98 % by the fit (Benches and logic).

The model (`make records`, commit 2b42af1) puts 99.99 % of 10,000 mismatch draws within 4 % of
915 MHz after calibration, with a mean of +0.45 %, a 3-sigma spread of -2.41 to +3.31 % and a
worst draw of 4.07 %. The offset at code 16 has a sigma of 0.77 % over the startup bench's 10
samples, against 0.385 % on the core before the supply repair (commit 0647c27). Calibrated at
-40 C or 85 C and then held, with the supply at 1.8 V throughout, the centre stays within 2.43 % of
915 MHz across the temperature range. Its noise figure of 33.7 dB at tt agrees with the noise
bench's 34.0 dB.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | RF input, 100 ohm differential, AC coupled off chip |
| outp, outn | out | filter output to the mixer (tank nodes) |
| iref | in | 10 uA PTAT reference current into the pin |
| clk | in | 50 MHz reference clock |
| rst_n | in | active-low reset; calibration starts on its release |
| q_code[2:0] | in | Q code used in filter mode (4 is nominal) |
| done | out | calibration finished |
| cal_fail | out | a window counted fewer than 16 half-cycles |
| vdd, vss | supply | 1.62 to 1.98 V, shared with the MCU logic |

`betal_top` (spice/betal_top.spice) is the analog IP. Its control pins dac[4:0], q[2:0], cal_en
and mute are driven by betal_cal through kit buffers in `betal` (spice/betal.spice), and its
div_clk output feeds the logic.

## Calibration

| Step | Reference cycles | Action |
|---|---|---|
| reset release | 2 | rst_n synchronised |
| start | 12 | cal_en high, q = 4, DAC = 10000; the 100 ohm source's own noise starts the oscillation |
| search | 5 x 16 window + 5 x 3 read + 4 x 2 settle | mute high; half-cycles of div_clk counted in each window; a trial bit is kept when the count is at most TARGET |
| done | 1 | cal_en and mute low, q = q_code, done high |
| total | 118 (2.36 us) | |

TARGET is 146.4 x (1 + d) x (1 + h) half-cycles, rounded down, with d = -2.65 % (the design offset
of the calibration oscillation) and h = 0.73 % (half the step from code 16 to 17). The start step is
12 cycles and mute rises 6 cycles before the first window, so the sequence takes 118 cycles.

The code found is held until the next reset, so the centre follows any later change of supply or
temperature. Calibrate again, by pulsing rst_n, after the supply moves to a new level.

## Building and checking

The flow needs the tools of this machine kind on PATH: ngspice 45, xschem, Magic, Verilator, Icarus
Verilog, Yosys and OpenROAD, Python 3 with numpy, scipy and scikit-rf, the sky130A PDK under
`PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` (/opt/orfs/flow by default), and `signoff`,
the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed
off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf schematics into build/xschem, draws the core into build/layout/betal_core.gds with Magic, extracts it into build/extraction, builds the d_cosim library of betal_cal with `ngspice vlnggen` and writes the seeded source noise |
| `make demo` | calibrates the whole circuit at the typical corner and prints the result |
| `make flow` | runs betal_cal through the stock OpenROAD flow on sky130hd into build/flow (about 2 minutes on two cores), prints the slack at the slow and fast corners and the routing violations, then runs the routed netlist in the RTL testbench under Icarus |
| `make test` | the pytest suite of the measurement code, the model and its records |
| `make check` | `make`, the tests, then `signoff run` on every configuration in signoff/ |
| `make tank-tables` | runs the model bench at tt, ss_cold, ss_hot and ff_cold and copies each corner's calibration tank table (frequency against DAC code, TARGET and the code the search lands on) to bench/tank_tables |
| `make records` | the model records at tt, too long for CI: calibration yield over 10,000 mismatch draws (spreads from 30 seeded samples of the model bench and 10 of the startup bench), the drift after calibrating at -40 C and at 85 C, and the model's noise figure beside the noise bench's; results in build/records (about 14 minutes on 8 cores) |
| `make datasheet-tables` | writes the datasheet's results table from the last `make check` and its records from the last `make records`, each named by the run given in RESULTS_RUN and RECORDS_RUN |
| `make plots` | `make records`, then installs matplotlib and draws every committed plot in doc/: the filter response and the centre against code (model and transistors) at the four locked corners, a calibration run at tt, the yield histogram, all on the extracted core, and the core layout rendered by KLayout |

`.ci/run` installs the Python packages and calls `make check`. To work on one bench at one
corner, run `signoff sim signoff/betal.toml BENCH --corner tt`.

## Run times

| Run | Wall time |
|---|---|
| `bash .ci/run` in a clean clone with an empty HOME, 8 cores, nothing else running, 2026-12-24 07:37 to 08:04 UTC, commit a08207f | 27.6 minutes (build, 139 tests, both `signoff run`s), against the 30 minutes of the plan |
| `bash .ci/run` as above on commit c7a5aea, which differs from a08207f only in docs, tests and a pending reason, 2026-12-24 08:33 to 09:00 UTC | 26.7 minutes (146 tests), with the same verdicts |
| `bash .ci/run` as above on commit 336e345, again docs and tests only, 2026-12-24 09:30 to 10:01 UTC | 30.6 minutes, over the plan's 30, with the same verdicts and the same worst supply rejection (26.1 dB); its cal runs took 8.3 to 10.7 minutes each against 8.1 at tt in the run of a08207f |
| cal bench at tt on the extracted core in that run, beside seven other runs | 8.1 minutes |
| flow bench in that run (OpenROAD flow on two cores, then the gate-level run) | 2.1 minutes |
| cal bench at tt on the extracted core, one thread, beside one other run, the bench of b5a5898 on commit d8ea2da, 05:05 to 05:13 UTC | 7.8 minutes |
| `make records` on commit 0647c27, beside the rest of `make plots`, 07:12 to 07:26 UTC | 14 minutes |
| `make plots` on commit 2b42af1, beside crossing runs, 2026-12-25 16:43 to 17:30 UTC | 47 minutes, 25 of them `make records`; not a timing |
| `bash .ci/run` as above on commit b5a5898 (05:15 to 05:41 UTC), before the model, the flow and the new logic bench | 25.8 minutes |
| `bash .ci/run` in a clean clone with an empty HOME on commit 8b4e1f8, 2026-12-24 17:17 to 17:59 UTC, beside three mismatch cal runs of the crossings for its first 23 minutes | 41.6 minutes, not a timing of CI, with both verdicts SIGNOFF PASS |
| `bash .ci/run` in a clean clone with an empty HOME on commit 335eece, which differs from 8b4e1f8 only in docs, 8 cores, nothing else running, 2026-12-24 18:10 to 18:41 UTC | 30.3 minutes (146 tests), both verdicts SIGNOFF PASS, every figure as in the run of 8b4e1f8 but one step-decay sample in the fourth digit |
| `bash .ci/run` in a clean clone with an empty HOME on commit 2b42af1, 2026-12-25 15:02 to 15:41 UTC, beside the build of a scratch copy and one compression run for its first 4 minutes | 39.1 minutes (146 tests), both verdicts SIGNOFF PASS; the supply rows then stood before the mismatch row and delayed its cal runs (design notes, CI time) |
| `bash .ci/run` in a clean clone with an empty HOME on commit 3f2765f (the supply rows after the cal rows, and docs), nothing else running, 2026-12-25 17:34 to 18:19 UTC | 44.4 minutes (146 tests), over the plan's 35, both verdicts SIGNOFF PASS, every figure as in the run of 2b42af1 but three values in the fifth digit; its first five cal runs took 17 to 19 minutes each (design notes, CI time) |
| `bash .ci/run` in a clean clone with an empty HOME on commit 41ec5e3, which adds only the row above, nothing else running, 2026-12-25 18:28 to 19:01 UTC | 32.6 minutes (146 tests), both verdicts SIGNOFF PASS, the same figures; its first five cal runs took 8.3 to 9.1 minutes |

The CI run of 8b4e1f8 ended in SIGNOFF PASS for signoff/betal.toml, where the runs before it
gave SIGNOFF OPEN on the supply rejection row, and in SIGNOFF PASS for signoff/core.toml. The 15
cal runs take most of its CPU time. The cal bench sets ngspice's xtrtol to 7, since the XSPICE logic would otherwise cut
trtol to 1 for the whole circuit, and it factors the matrix with KLU. Both keep the result at tt
and save about 30 % of the run (design notes, CI time). A CI run started at the lowest priority
beside other work timed out three mismatch cal runs at the bench's 20 minutes, so CI needs the
machine to itself.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: gm, gyrator, qcell, calcell, dac, bias, sense, div2 |
| spice/ | betal_core, betal_top and the co-simulation level betal |
| layout/ | Magic Tcl: betal_core.tcl places and wires the core, one file draws each block, extract_core.tcl extracts it |
| rtl/ | betal_cal.sv |
| flow/ | the OpenROAD flow's configuration of betal_cal, its constraints and the two Tcl steps it adds |
| bench/ | ngspice testbenches, the d_cosim wrapper, the RTL testbench and reset test, the model's tank tables in tank_tables/ |
| betal/ | Python: scikit-rf measurements of the filter bench, the model, its bench, its records and noise figure, the seeded source noise, the finger merge of the extracted core, the plots and the datasheet tables, the flow bench |
| signoff/ | locked limits, betal.toml and the pending list |
| tests/ | pytest, test inputs in cases/, planted faults in faults/ |
| doc/ | datasheet (with its two generated tables and the plots), design review, design notes |
