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

Every figure below comes from the schematic (xschem leaves netlisted with junction areas,
hand-written SPICE above them), not from a layout. They come from `signoff sim` runs of the
benches of signoff/betal.toml on 2026-12-23 between 16:30 and 17:50 UTC, on commits efb2760 (cal
bench with its 8 mismatch samples) and 912e8d2 (the circuit of this version, which differs from
efb2760 only in the width of three resistors of the calibration preamp), at the four locked
corners, tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V,
-40 C), and at the project corner ff_hot (ff, 1.62 V, 85 C, passives high). The CI run of this
commit repeats every row at every corner.

| Row | Limit | Result (worst) | Status |
|---|---|---|---|
| Centre after calibration, tt | at most 4 % | 1.38 % | met on the schematic |
| Centre over 8 mismatch samples, tt | at most 4 % | 1.74 % (sample 6) | met on the schematic |
| Calibration time after reset | at most 2.5 us | 2.35 us | met |
| Power in filter mode, tt | at most 20 mW | 1.91 mW | met |
| Gain at centre | at least 6 dB | 11.3 dB (ff_hot) | met on the schematic; layout not on main |
| -3 dB bandwidth, Q code 4 | 30 to 120 MHz | 52.4 to 92.0 MHz | met on the schematic; layout not on main |
| S11 at 915 MHz | at most -10 dB | -21.6 dB (ff_cold) | met on the schematic; layout not on main |
| Start-up of the calibration oscillation | at most 150 ns | 56.0 ns (ff_hot) | met |
| Offset from d = -1 %, codes 0, 16, 31 | at most 1 % (project row) | 0.77 % (ss_hot) | met |
| Headroom, filter mode and calibration | at least 150 mV (project row) | 151.7 mV (ff_hot) | met |
| Centre with a -30 dBm carrier, tt | at most 4 % | 1.04 % | met |
| No reference current, tt | ends by 2.5 us with cal_fail | 2.35 us, cal_fail high | met |
| Model against transistors; slack and routing of the logic | | not built | pending |

The centre at the other corners, supply rejection, step decay, the logic benches, the noise
figure and compression (stretch rows) are printed by the CI run; the last `signoff run` with
figures for them is described in doc/design_review.rst.

The calibration oscillation is held by a regulated calibration cell whose amplitude detectors sit
behind a preamp, and TARGET is computed in betal_cal from the design offset d = -1 % and half a
mid-range LSB. The headroom bench prints the headroom in each mode and the device that sets it,
and the cal bench prints the div_clk period spread inside each counting window (at most 0.32 %
over the 8 samples). The crossings of the corners were run once and are recorded in
doc/design_notes.rst. The core is drawn in Magic Tcl on the branch layout-wip, which is not yet on
main (see `signoff/pending`). doc/filter_response.png is the filter response at the four corners
from `make plots`.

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

TARGET is 146.4 x (1 + d) x (1 + h) half-cycles, rounded down, with d = -1 % (the design offset of
the calibration oscillation) and h = 0.73 % (half the step from code 16 to 17). The start step is
12 cycles and mute rises 6 cycles before the first window, so the sequence takes 118 cycles.

## Building and checking

The flow needs the tools of this machine kind on PATH: ngspice 45, xschem, Verilator, Icarus
Verilog, Python 3 with numpy, scipy and scikit-rf, the sky130A PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed
off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf schematics into build/xschem, builds the d_cosim library of betal_cal with `ngspice vlnggen` and writes the seeded source noise |
| `make demo` | calibrates the whole circuit at the typical corner and prints the result |
| `make test` | the pytest suite of the measurement code |
| `make check` | `make`, the tests, then `signoff run` on every configuration in signoff/ |
| `make plots` | installs matplotlib and draws the committed plots from filter bench runs |

`.ci/run` installs the Python packages and calls `make check`. To work on one bench at one
corner, run `signoff sim signoff/betal.toml BENCH --corner tt`.

## Run times

| Run | Wall time |
|---|---|
| `bash .ci/run` in a clean clone with an empty HOME, 8 cores, 2026-12-23 11:43 to 12:01 UTC, commit 437afb4 | 18.3 minutes (build, 50 tests, `signoff run`) |
| `signoff run signoff/betal.toml` of the results above, 8 cores | 20.5 minutes |

The clean-clone run gave the same figures as the table above.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: gm, gyrator, qcell, calcell, dac, bias, sense, div2 |
| spice/ | betal_core, betal_top and the co-simulation level betal |
| rtl/ | betal_cal.sv |
| bench/ | ngspice testbenches, the d_cosim wrapper, the RTL testbench and reset test |
| betal/ | Python: scikit-rf measurements of the filter bench, the seeded source noise |
| signoff/ | locked limits, betal.toml and the pending list |
| tests/ | pytest, test inputs in cases/, planted faults in faults/ |
| doc/ | design review, design notes |
