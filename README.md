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

Every figure below comes from the schematic (xschem leaves netlisted with junction areas and
estimated wire loads, hand-written SPICE above them), not from a layout. All of them come from
one run, `signoff run signoff/betal.toml` of 2026-12-23, 05:13 to 05:26 UTC, on the commit that
added the no-reference rows, at the four locked corners: tt (1.80 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C). Where a row is judged at one corner,
the table says so.

| Row | Limit | Result (worst of the corners) | Status |
|---|---|---|---|
| Centre after calibration, tt | at most 4 % | 1.88 % (932 MHz, DAC code 16) | met on the schematic |
| Centre after calibration | at most 4 % | 1.04 to 1.88 % | met on the schematic |
| Calibration time after reset | at most 2.5 us | 2.29 us | met |
| Power in filter mode, tt | at most 20 mW | 1.65 mW | met |
| Gain at centre | at least 6 dB | 11.1 dB (ss_hot), 13.0 dB at tt | met on the schematic; extracted layout not built |
| -3 dB bandwidth, Q code 4 | 30 to 120 MHz | 71.6 to 97.7 MHz | met on the schematic; extracted layout not built |
| S11 at 915 MHz | at most -10 dB | -21.7 dB (ff_cold) | met on the schematic; extracted layout not built |
| Supply rejection, 30 mismatch samples, tt | at least 30 dB | 32.1 dB (sample 24) | met |
| Step decay, Q code 7, codes 0/16/31, 10 samples | at most 0.5 | 0.30 (ss_cold) | met |
| Start-up of the calibration oscillation, codes 0/16/31 | at most 150 ns | 82.9 ns (ss_hot, code 0) | met |
| Centre with a -30 dBm carrier at 910 MHz, tt | at most 4 % | 1.90 % | met (project row) |
| No reference current, tt | ends by 2.5 us with cal_fail | 2.29 us, cal_fail high, code 31 | met (project rows) |
| RTL bench of betal_cal | 0 failures | 0 of 191 checks | met |
| Reset test in Icarus | 0 unknown outputs | 0 | met |
| Model against transistors | at most 2 % | not built | pending |
| Setup and hold slack, routing of the logic | 0 ns, 0 | not built | pending |
| Noise figure, tt (stretch) | at most 15 dB | 37.3 dB, estimated from .noise | missed |
| Input 1 dB compression, tt (stretch) | at least -30 dBm | -29.2 dBm | met |

The filter bench also prints Q0 (5.5 to 7.0), r at Q code 7 (0.59 to 0.72) and the least
Vds - Vdsat over the saturated devices, which is 126 mV at tt, 146 mV at ff_cold, and negative at
ss_cold (-33 mV) and ss_hot (-121 mV) in the Q-cell tail. The calibration oscillation runs 4.4 to
9.4 % below the filter-mode peak at the same code (startup bench). doc/design_review.rst and
doc/design_notes.rst give the detail.

![Filter response at tt](doc/filter_response_tt.png)

The plot is drawn by `python3 -m betal.plots` from the filter bench run at tt of the run above
(trim code 15).

Rows not yet met at every corner, and the parts still to be built, are listed in
`signoff/pending`, which every `signoff run` prints.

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
| start | 9 | cal_en high, q = 4, DAC = 10000; the 100 ohm source's own noise starts the oscillation |
| search | 5 x 16 window + 5 x 3 read + 4 x 2 settle | mute high; half-cycles of div_clk counted in each window; a trial bit is kept when the count is at most TARGET |
| done | 1 | cal_en and mute low, q = q_code, done high |
| total | 115 (2.30 us) | |

TARGET is 135 half-cycles. It is set from the typical cal run, because the oscillation runs about
8 % below the filter-mode centre at the calibrated code.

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

`.ci/run` installs the Python packages and calls `make check`. To work on one bench at one
corner, run `signoff sim signoff/betal.toml BENCH --corner tt`.

## Run times

| Run | Wall time |
|---|---|
| `bash .ci/run` in a clean clone with an empty HOME, 8 cores, 2026-12-23 05:30 to 05:41 UTC | 11.8 minutes (build, 27 tests, `signoff run`) |
| cal bench at tt within that run, one ngspice thread | 6.9 minutes |
| `signoff run signoff/betal.toml` of the results above, 8 cores | 12.8 minutes |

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
