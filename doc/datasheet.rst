betal datasheet
===============

betal is a 915 MHz differential band-pass filter for the sub-GHz receiver of a wireless
microcontroller, on SKY130. It sits between the off-chip balun and match and the mixer, and it
rejects the image. The resonator is a pair of grounded active inductors, each a two-transistor
gyrator with L = C_X / (gm1 gm2), across a MIM capacitor between the tank nodes. A 5-bit binary
current DAC sets gm1 and gm2 and so the centre, and a cross-coupled Q cell, whose code is a pin,
sets the bandwidth.

No trim is stored. After every reset the calibration logic turns the tank into an oscillator,
counts its divided cycles against the 50 MHz reference, binary-searches the DAC code and then hands
the filter back to the Q code on the pins. The filter is therefore tuned at the supply and
temperature of the moment of calibration; Operation says when to calibrate again.

.. image:: core_layout.png
   :width: 60 %

The drawn core (gyrator pair, tank capacitor, Q cell, calibration cell and DAC), 64,557 um^2,
rendered by KLayout from the layout that ``make`` draws.

Ports
-----

============  =========  ===========================================================
Pin           Direction  Function
============  =========  ===========================================================
inp, inn      in         RF input, 100 ohm differential, AC coupled off chip
outp, outn    out        filter output to the mixer (the tank nodes)
iref          in         10 uA PTAT reference current into the pin
clk           in         50 MHz reference clock
rst_n         in         active-low reset; calibration starts on its release
q_code[2:0]   in         Q code used in filter mode (4 is nominal, 7 the highest Q)
done          out        calibration finished, the filter is on frequency
cal_fail      out        a counting window saw fewer than 16 half-cycles
vdd, vss      supply     1.62 to 1.98 V, shared with the MCU's logic
============  =========  ===========================================================

Operating conditions
--------------------

======================  ===============================================
Supply                  1.62 to 1.98 V
Temperature             -40 to 85 C
Reference current       10 uA, proportional to absolute temperature
Reference clock         50 MHz
Source                  100 ohm differential, AC coupled
Load                    the mixer, 200 fF on each output
======================  ===============================================

Operation
---------

In filter mode the input pair drives the tank, and the response peaks at the centre set by the DAC
code that the last calibration found. The Q code adds Q-cell units to the cross-coupled pair or
parks them on dummies, so the tank's DC current does not depend on the code.

Calibration runs on the reference clock alone and ends 118 cycles (2.36 us) after reset is
released, even if the tank never starts. The code it finds is held until the next reset, so the
centre follows any later change of supply or temperature. After the supply moves to a new level,
calibrate again by pulsing rst_n.

=============  ================  ==============================================================
Step           Reference cycles  Action
=============  ================  ==============================================================
reset release  2                 rst_n synchronised
start          12                cal_en high, q = 4, DAC code 10000; the oscillation starts from
                                 the source's own noise; mute rises 6 cycles before the first
                                 window and steers the input pair onto its dummy
search         5 x 16 + 5 x 3    in each of five windows the half-cycles of div_clk (the tank
               + 4 x 2           over 4) are counted and the trial bit is kept if the count is at
                                 most TARGET, then the DAC settles for 2 cycles
done           1                 cal_en and mute low, q = q_code, done high
=============  ================  ==============================================================

TARGET is 146.4 x (1 + d) x (1 + h) half-cycles, rounded down, which is 143. Here 146.4 is the
count of a 915 MHz tank, d = -2.65 % is the design offset of the calibration oscillation below
the filter-mode centre at the same code, and h = 0.73 % is half the step from code 16 to 17. The
calibration cell regulates the oscillation to a few tens of millivolts and switches the same
capacitance onto the tank in both modes, so d stays within 1 % of its design value at every code
and corner. cal_fail is raised when a window counts fewer than 16 half-cycles, as when the tank
cannot oscillate for want of a reference current.

.. image:: calibration_run.png
   :width: 70 %

A calibration at the typical corner on the extracted core, from the cal bench in ``make plots`` on
commit 2b42af1: the DAC code at each falling clock edge, the tank voltage and the sequence pins.

Results
-------

.. include:: results.rst

Every figure is from ``signoff run`` on ``signoff/betal.toml``, and the source column says what
was simulated. "Extracted" means the drawn core from its capacitance extraction, with the input
transconductor, bias, sense and dividers as schematics. The calibration logic runs in d_cosim
under Verilator in every calibration run. The headroom bench reads device probes, which the
extraction renumbers, so it probes a schematic copy of the core at the code that the extracted core
trims to. The noise figure is an estimate from ``.noise`` at the trimmed centre, since ngspice has
no periodic noise analysis.

.. image:: filter_response.png
   :width: 70 %

Gain and S11 at Q code 4 and the trim code, at the four locked corners, from the filter bench on
the extracted core in ``make plots`` on commit 2b42af1.

Supply rejection holds its limit with margin on both netlists. In the CI run of the table, in the
worst of 30 mismatch samples, it is 38.8 dB on the extracted core (ff_cold) and 35.9 dB on the
schematic core (ff_hot), against 30 dB, and the tank's common-mode gain from vdd is -22.5 to
-24.2 dB on the extracted core and -17.4 to -19.2 dB on the schematic. The supply would reach X through the X source's own
capacitance, where G_x amplifies it, so the X source and its bias diode run from a supply filtered
inside each gyrator (about 356 ohm and 3.8 pF). The tails of the input pair and the Q cell carry
capacitors to vss, the M1 gates of both gyrators share one node that follows the tank's common
mode in filter mode, and vbp, vbcasp and vbcg carry MOS bypass capacitors.

The input 1 dB compression row names the schematic. It is met on the extracted core (-26.0 dBm at
tt in the table) and missed on the schematic: ``signoff sim signoff/betal.toml compression
--corner tt --schematic`` on commit 2b42af1 gives -31.5 dBm, with the schematic core at trim code
6.

The noise figure is a stretch row and misses by far: the gain from a noise current at X to the
tank, G_x, ties the noise of M1 to Q0 in this gyrator (see Model below).

Model
-----

The model (``betal/model.py``) gives the centre, Q and calibration count against code from the
parameters of block simulations at the same corner: the DAC current against code, the product
gm1 gm2 / C_X of the gyrator and the tank capacitance against bias current, and the Q cell's
conductance against code. The model bench fits them at every corner and compares the model's
centre with the filter's AC centre on transistors at all 32 DAC codes.

.. image:: centre_against_code.png
   :width: 70 %

The centre at Q code 4 against DAC code at the four locked corners, model and transistors, from
the model bench in ``make plots`` on commit 2b42af1. The largest error over the five corners of
the CI run is 0.23 % (ff_hot).

.. include:: records.rst

Calibration logic
-----------------

``betal_cal`` is synthesisable SystemVerilog. Its self-checking testbench runs it around the tank
tables that the model writes for the four locked corners, and checks that the search ends on the
code the model predicts. The logic goes through the stock OpenROAD flow on sky130hd, timed at the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate. div_clk is
constrained at 375 MHz, the rate of a 1.5 GHz tank, and the window, clear and count crossings
between the two clocks are constrained as synchronised, asynchronous and quasi-static paths. The
routed netlist runs once in the same testbench with the kit's cell models.
