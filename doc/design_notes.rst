Design notes
============

Each entry is a failure met while designing, with its cause and its fix. Figures come from the
schematic at the typical corner unless an entry says otherwise. Runs are ``signoff sim
signoff/betal.toml BENCH --corner tt`` on this project, or scratch ngspice decks of one block
where the entry says so.

Gyrator and tank
----------------

PMOS diode of the DAC pushed into triode
   The first cascode bias put ``vbcasp`` near 0.44 V. The diode device of the DAC was left with
   0.12 V across it and ``vbp`` fell to 0.54 V, so every PMOS source ran far from its design
   current. The PMOS threshold of the kit is near 0.97 V at L = 0.5 um, higher than we had
   assumed. We made the cascode-bias diode weaker (0.5/4 um), which puts ``vbcasp`` about 0.3 V
   under the unit gate and leaves the main device 0.3 V of drop (scratch deck of the core).

Input pair conductance swamped the tank
   With L = 0.15 um the PMOS input pair showed 0.21 mS of output conductance on each tank node,
   more than the gm1 loss it was meant to sit under, and Q at code 4 was 7.6. We moved the pair
   to L = 0.35 um and W = 40 um, which cut that term to 23 uS and lifted Q at code 4 to 12.2
   (scratch deck of the core).

Q-cell tail in triode
   The first full filter run at tt gave a headroom of -47 mV in the always-on Q-cell tail. The
   PMOS pair needed 1.17 V of Vsg above a 0.49 V tank, which left the tail 0.13 V. We lowered the
   tank to 0.39 V (the common-gate reference resistor from 45 to 33 kohm), doubled the pair width
   and gave each pair its own well. The margin is now 126 mV at tt and 146 mV at ff_cold, but it
   is still negative at ss_cold (-33 mV) and ss_hot (-121 mV), because a PMOS pair above the tank
   and a tail under vdd do not both fit in 1.62 V at the slow corner. This was headroom attempt 1.
   The pairs are now AC-coupled (see Headroom below).

DAC bit 2 light by 37 %
   nfet_01v8 is binned on the total width, so a 4 um device of four 1 um fingers at L = 2 um
   carries 0.63 times four single units, while 8 fingers and more carry 1.10 times (scratch
   operating point at tt). The DAC's bit 2 was about 2.3 LSB, and code 4 gave less current than
   code 3. Every unit of the DAC and of the reference mirrors is now its own 1/2 um device (an
   xschem instance array), as the layout draws them. A scratch copy of the filter bench that
   finds the AC centre at all 32 codes at tt (commit 3d58a6c) gives a monotonic 655 to 1109 MHz,
   with steps from 3.4 % at code 0 to 0.9 % at code 31.

Reference pin left floating
   The first bias schematic had separate ``iref`` and ``vbn`` ports with the NMOS diode on
   ``vbn``, so the bench current went nowhere and the whole IP sat at zero current. The diode now
   sits on ``iref`` itself and the DAC units mirror that node.

Headroom
--------

The headroom bench takes the least Vds - Vdsat over every saturated device of the signal path
from two transients at Q code 4, one in filter mode and one with the calibration cell on and the
input muted, the second read once the amplitude loop has settled. It needs device probes, so it
runs on the schematic. Attempt 1 was the first cut above, attempt 2 the rework below, and attempt
3 the tank level from an M2 replica, the last entry here.

Q-cell gates on the tank
   A PMOS cross-coupled pair with its gates on the 0.4 V tank leaves its tail nothing at 1.62 V.
   The gates are now AC-coupled from the opposite tank node through 0.58 pF MIM capacitors and
   biased at vss through 200 kohm, and the dummy gates sit at vss too. The tank DC current is the
   same at Q codes 0, 4 and 7 (84.4 uA at tt), where the first cut's tails fell into triode at ss
   and moved it with the code.

Mute edge kicked vbp
   Mute moved the gates of two 144 um tails between vbp and vdd. At tt the tank current fell to
   zero for a moment, vbp rose 135 mV and X fell 174 mV. The tail gate now stays on vbp and two
   PMOS switches at the tail steer its current, driven by a NOR pair that closes one switch before
   it opens the other. A scratch transient across both mute edges shows vbp within 0.4 mV and the
   tank DC current within 0.2 %.

Fast steering edge starved the tank
   With fast NOR gates the idle pair's source, floating near 0.52 V, took the tail current while
   its switch closed, and the tank current fell from 318 to about 150 uA at tt. Long devices in the
   NOR gates now ramp the switch gates over 7 to 15 ns, and 190 kohm resistors keep the idle side
   charged. The remaining dip is 11 % for a few ns.

Switches in the pair drains cost Q
   NMOS switches between the pairs and the tank raised the input block's loss at ff_hot from 33 to
   44-60 uS a side through their resistance against the drain capacitance. The switches moved to
   the tail side, where the tank sees no series element.

vcm lowered under the calibration dummy
   With vcm at 0.12 V at ff_hot, the calibration cell's dummy pair (gates on vcm) kept 99 mV. Its
   gates now take vdummy, about 0.26 V at tt, from the bias block.

vbcasp pinned near 90 mV
   The old 2 uA sink sat in triode, so vbcasp was 0.08 to 0.10 V at every corner and the tank
   sources kept 91 to 105 mV at ss_cold. A PTAT current through a triode NMOS now gives 0.037 V at
   ss_cold and 0.094 V at ss_hot.

Body effect in the PMOS cascodes
   With vbcasp near ground the cascoded PMOS units still kept only 134 to 146 mV at ss (the
   X-current unit and the DAC diode), because each cascode's well sat at vdd and its raised
   threshold set its source. Each cascode (the tank source's, the X mirror's and the DAC's) now
   has its own well tied to its source. Filter-mode headroom rose to 157 mV at ss_hot, and as a
   side effect the higher cascode output resistance lifted Q0 from 6.5 to 6.9 at tt.

Tank level against M1 and M2
   The gyrator's M1 (from X down to the tank) and M2 (from the tank to vss) share about
   Vt2 - Vdsat1 between them, 0.3 to 0.45 V over the corners. With the common-gate reference at
   33 kohm, M1 kept 127 mV at ff_hot while M2 had 290 mV. At 28 kohm the least in filter mode is
   154 mV (ff_cold, M2) and 170 mV at ff_hot.

Sense preamp in triode at ff_hot
   With 8 kohm loads the sense input pair kept 76 mV at a 20 mV tank swing. 5.6 kohm loads leave it
   182 mV at 20 mV and 156 mV at 40 mV of swing, and the sensitivity at ss_cold and 1.5 GHz moves
   from 10 to 12 mV, inside the 15 mV the plan gives it.

Tank level from an M2 replica (headroom attempt 3)
   With vbcg from a PTAT current in 28 kohm the tank ran from 0.26 V (ff_cold) to 0.48 V (ff_hot),
   so the gyrator's M2 kept only 110 mV with the calibration oscillation on at ff_cold. vbcg is
   now 4/3 of the Vgs of an M2 replica (a 1:3 divider of four equal res_high_po units) plus 1 uA
   PTAT through the top unit. Since M1 drops about M2's Vgs, the tank sits at 0.35 to 0.48 V. A
   first try at 1.5 times put the ss_cold tank at 0.43 V and left the calibration tail 132 mV.
   The least headroom is 171 mV at ss_cold and 216 mV at tt (headroom bench, commit efb2760).

Higher Q0 at ss_cold
   With more Vds, M2's output conductance at ss_cold fell from 155 to 99 uS. Q0 rose from 7.9 to
   8.9, r at Q code 7 from 0.70 to 0.78 and the step decay ratio from 0.26 to 0.34 (step bench,
   ss_cold, 10 samples), still inside the 0.5 limit.

Headroom and bandwidth margins
   After the supply work the least headroom is 159.4 mV at ss_hot, in M10 under the X source's
   diode at trim code 21, and 162.7 mV at ss_cold, in the input pair's tail (headroom bench,
   workspace ``signoff run`` of commit 0a0a057). Both are under 165 mV, 10 % above the 150 mV
   row. M10 sits under a PMOS diode whose Vsg grows with the code, so a wider M9 and M10 at the
   same length would lower its Vdsat. In the drawn gyrator that means more fingers, because a
   wider finger does not fit the bottom row, and with nf = 3 or 4 the second drain strip needs a
   strap the script does not draw yet. The input tail belongs to gm, which is not drawn yet, so
   its width can grow when it is. The bandwidth at ff_hot is 111.9 MHz against 120 MHz, so it
   keeps 6.7 % and not 10 %. Q0 is lowest there (5.2), and the ways to raise Q at code 4 move
   other rows toward their limits. Four always-on Q-cell units left M10 153 mV at ss_hot and
   took the offset there past 1 % (Core layout, bandwidth at ff_hot on the drawn core), and d now
   has only 0.07 % to spare at both ends of its range, so a Q-cell change would also need d set
   again over the corners and crossings. The supply repair widened M9 and M10 to 48/1 um, and
   in the clean-clone CI run of commit 2b42af1 the least headroom is 167.3 mV (ss_cold, the input
   pair's tail), M10 keeps 172.8 mV at ss_hot and the bandwidth at ff_hot is 105.2 MHz, so both
   margins now hold at the corners.

Compression just under the stretch limit (open, attempt 1)
   With the tank level from the M2 replica, M2's output conductance fell and the gain at tt rose
   from 13.4 to 13.7 dB, so the input 1 dB compression point moved from -29.7 to -30.08 dBm
   (compression bench, tt, commit 912e8d2). A smaller input pair would buy it back at the cost
   of noise figure, which is further from its own stretch limit. On the core of commit 2b42af1
   the schematic gives -31.5 dBm at trim code 6 (``signoff sim signoff/betal.toml compression
   --corner tt --schematic``), and the drawn core, which trims higher with less gain (12.5 against
   15.9 dB at tt), -26.0 dBm (clean-clone CI run of 2b42af1; the schematic gain from a scratch
   filter run on the same commit). The row names the schematic, so it stays missed there; no
   further attempt was made, since the row gates nothing.

Calibration preamp pair in triode at ss_hot
   The calibration cell's preamp pair AP/AN kept 141 mV at ss_hot with the oscillation on, since
   its gate swings with the tank under a cascode whose gate sits on vdd. The cascodes are now
   twice AP's width, and AP keeps 166 mV (headroom bench, ss_hot, commit efb2760).

Calibration oscillator
----------------------

The calibration-to-filter offset is the oscillation frequency over the filter-mode AC peak at the
same code, less 1, from the startup bench at DAC codes 0, 16 and 31. TARGET rests on one design
value d of it, so the offset must stay near d at every code and corner (offset_error row).

Strong-inversion calibration cell
   A calibration cell built like the Q-cell units (eleven 1.25/0.5 um pairs on 10 uA tails) gave
   200 mV a side and ran 26 to 36 % below the filter-mode centre. The pair stays linear far
   beyond the 40 mV we want, so only the gyrator's own compression stops the growth. We made the
   pair short and wide (L = 0.15 um), so that it runs near weak inversion and compresses early.

Too little negative conductance in the full circuit
   With three such units (30 uA) the tank did not start in the full circuit, because the sense
   inputs and the dummy pairs lowered Q at code 4 from 14 to 11.4. Eight units (80 uA at mid
   code) started within 89 ns at every code.

Swing set by compression (offset attempt 1)
   In that first cut the tank swung 39 to 113 mV a side over codes and corners, and the offset
   spanned -4.4 to -9.4 %, about -0.08 % for each mV of swing plus a fixed -2 to -2.6 %. TARGET
   = 135 was fitted to the typical run.

Switched gate capacitance moved the frequency
   The old pair's gate capacitance was 24 fF off and 38 fF on, which accounted for -1.6 to -1.9 %
   of the offset. The new cell switches in, in filter mode only, two inverted NMOS capacitors
   (4.5/1 um behind about 100 fF) that stand in for the gate capacitance the pair gains when on.
   What remains is under 0.35 % at tt and ss_hot and up to 0.9 % at ff_cold.

Regulated swing (offset attempts 2 and 3)
   The new cell keeps one tail always on and splits it between the cross-coupled pair and a
   steering pair whose gate an integrator drives. Two AC-coupled NMOS detectors in weak inversion
   are compared with a replica scaled 48/46, which holds the swing near 25 mV a side. With the
   final gyrator the startup bench gives 21 to 30 mV at every code and corner and start-up within
   58 ns, and the offset runs from -2.1 % (ff_cold, code 0) to +0.2 % (ss_hot and ff_hot, code 31),
   so no single d holds it within 1 %: with d = -1 % the worst distance is about 1.2 %. The
   gyrator's own compression coefficient is 0.0011 %/mV^2 at tt, code 31 and 0.0030 %/mV^2 cold
   at code 0 (scratch decks with an ideal limiter in place of the cell), so even a fixed 27 mV
   leaves about 1.4 % of spread from the gyrator alone. A smaller swing trades that against the
   sense's 12 mV sensitivity.

Oscillation died in a mismatch sample
   In sample 2 of the 8 at tt (``signoff run`` of 09:49 UTC, commit 0b58361) div_clk gave two
   periods in the first window and stopped by the fourth, so cal_fail rose and the search ended on
   code 31 (19.4 % off). The amplitude signal at the detector gates is about A^2/4nVt, some 4 mV,
   against about 2 mV of detector mismatch, and a scratch deck of the cell over ten seeds gave a
   net integrator current from -54 to +731 nA at zero swing, so one seed held the swing at zero.
   A differential NMOS preamp now drives the detectors through AC coupling, the replica ratio is
   63/46, and the margin at zero swing is 540 to 1180 nA on every seed.

Swing collapsed after a large DAC step
   At the 16 to 8 step the tail's source fell 32 mV and the steering gate followed it through the
   steering pair's gate capacitance, so the swing fell to about 1 mV for 40 to 70 ns and window 2
   of the cal bench had a period spread of 3.35 % at tt. A 220 fF hold capacitor behind 110 kohm
   on the steering gate now holds it through the step and damps the loop, which the preamp made
   three times faster. The window 2 spread is 0.15 % at tt (cal bench, commit 61e4bb9), with
   steady periods from the first one.

Preamp Miller conductance loaded the tank
   Without cascodes the preamp's gate-drain capacitance under its gain added loss to the tank, and
   the bandwidth at tt rose from 72.6 to 77.4 MHz. NMOS cascodes with their gates on vdd bring it
   back to 71 MHz.

Kick capacitor diluted by the hold capacitor
   The 12 fF kick capacitor no longer lifted the steering gate enough at enable against the hold
   capacitor, and start-up took 116 ns at ff_hot in a scratch deck. At 5 x 5 um (about 55 fF) it
   is at most 56 ns at every corner.

Offset at zero swing moves with temperature (offset attempt 4)
   Fits of offset = a - k A^2 to pairs of runs that differ only in the replica ratio give a of
   +0.5 to +0.7 % at ss_hot and -0.2 to -0.3 % cold, with k from 0.0006 to 0.0029 %/mV^2. The hot
   corners therefore want more swing than the cold ones. The resistor-tailed preamp and the
   63/46 replica give that, and the offset now lies within 0.80 % of d at every corner (startup
   bench, commit efb2760), -1.57 % at ss_cold code 0 to -0.20 % at ss_hot code 31.

Swing outside 20 to 40 mV at two corners (open)
   The same temperature slope takes the swing from 18.2 mV (ff_cold, code 0) to 45.6 mV (ff_hot,
   code 31) (startup bench, commit 912e8d2). Both ends still count cleanly and the offset holds,
   but the plan's 20 to 40 mV window is missed. A cross pair whose capacitance tracks the switched
   compensation would remove the need to steer the swing with temperature.

Short pair lost r to its own output conductance
   At L = 0.15 um the pair's gds was 49 uS at 20 uA (ff_hot), close to a fifth of its gm. L =
   0.17 um halves it with little threshold cost.

Narrow-finger PMOS bins fail
   pfet_01v8 with 0.5 um fingers at L = 1 um stopped ngspice (u0 < 0), and 2 um fingers at L =
   2 um stopped it too (Vsat < 0). The cell's mirrors use 1 um fingers at L = 0.5 um.

Detector drain voltage set the amplitude
   Without a cascode the detector current moved about 15 %/V with its drain voltage, which moved
   the loop's ratio from 1.048 to 1.108 and gave 45 to 50 mV. A cascode biased from a cascoded
   replica diode fixed it.

Detector gate bias made the loop slow
   With 150 kohm gate bias resistors the amplitude settled with a 30 to 60 ns tail. With 50 kohm
   it settles in about 20 ns, at the cost of a small extra tank loss.

Integrator lost its reference at enable
   Switching the reference source's gate at enable let the detectors pull the steering gate to
   0.17 V. The reference now stays on and its drain is switched instead.

Swing collapses after a large DAC step (open)
   The cal bench at tt prints a period spread of 3.3 % in the second window. Its div_clk shows
   the frequency 0.4 to 1.5 % low for 90 ns and then 1.7 % high before it settles, 150 ns into
   the window. A scratch run of the startup deck with the DAC stepped from 16 to 8 shows why: the
   swing falls from 28 mV to 2 mV for about 70 ns while the integrator slews, overshoots to
   43 mV, and settles after 200 ns. The sense still squares it, so no edge was lost and the
   count error is about 0.2 %, far from a decision at that step, but a faster loop or a longer
   settle would be needed before the first bits are trusted near a boundary.

Tracking pair in place of the switched capacitors (swing attempt 4, open)
   On the drawn core of commit de8018d, before the supply bypass, the swing runs from 22.7 mV
   (ff_cold, code 0) to 67.8 mV (ff_hot, code 31).
   The open entry above proposed a cross pair whose capacitance tracks the switched compensation,
   and we tried it in scratch copies of the startup bench on the extracted core at codes 0 and
   31, with the new devices added to the netlist without wiring. KMP, KMN and their MIMs were
   taken out, and a copy of MX and MY with its gates on the tank, its drains on vss and a tail of
   half the width of MT was switched on in filter mode only. At the four corners where the swing
   stayed put the offset rose by 0.19 to 0.67 %, hot and cold alike, and at ff_cold, where the
   swing grew by 3 to 4 mV, by 0.08 and 0.15 %. The pair moves the level and leaves the spread
   that the swing steers, and ss_hot code 31 ended 1.36 % from d. Start-up stayed under 36 ns.
   The design is left as it was.

   The offset at zero swing hardly moves with temperature, so the swing has no temperature slope
   of the compensation to undo. We took it from AC runs of the same core with the steering gate
   forced to the edge of oscillation, as the frequency at which the tank admittance turns real
   against the filter-mode centre. It is -0.74 to -1.01 % at code 0 and -0.34 to -0.58 % at code
   31 at every corner. The intercepts of the a - k A^2 fits in offset attempt 4 came from the
   curvature of the offset against swing, not from the zero-swing offset. At ff_hot code 31 the
   offset falls only 0.9 % between zero and 49 mV and then 1.4 % more by 68 mV. The rest of d
   must come from the swing, and the swing that puts each point on d runs from 23 mV (ss_cold,
   code 0) to about 74 mV (ss_hot, code 31), which is about what the loop gives now. The hot
   corners at code 31 come within 1 % of d only above 56 mV (ff_hot) and 59 mV (ss_hot), and at
   40 mV they would sit about 2 % above it.

   ========= ============ ============= ============= ============ ==========
   corner    swing (mV)   offset (%)    with the      zero swing   swing for
                                        pair (%)      (%)          d (mV)
   ========= ============ ============= ============= ============ ==========
   tt        34.6, 52.5   -3.02, -2.96  -2.61, -2.30  -0.78, -0.34 32, 50
   ss_cold   26.6, 42.8   -3.20, -3.59  -3.00, -3.36  -1.01, -0.58 23, 36
   ss_hot    39.0, 60.8   -2.10, -1.89  -1.85, -1.39  -0.75, -0.35 46, 74
   ff_cold   22.7, 33.5   -2.52, -2.27  -2.44, -2.12  -0.89, -0.38 25, 40
   ff_hot    42.6, 67.8   -2.62, -2.68  -2.37, -2.20  -0.74, -0.37 44, 69
   ========= ============ ============= ============= ============ ==========

   Each cell gives code 0, then code 31. The swing and offset columns are the drawn core as it
   stands (``signoff sim`` at ff_cold and ff_hot, scratch copies of the bench deck run at codes 0
   and 31 at the others). The swing for d comes from a second run of each corner with the
   detector reference cut from 63 to 55 units, which lowers the swing by 15 to 28 %. Figures
   above the larger of the two swings (ss_hot, ff_hot and ff_cold) are extrapolated.

   With these curves both budgets can only be met together if calibration mode carries more tank
   capacitance than filter mode. With the switched capacitors reversed, inverted in calibration
   only, every offset moved by -1.34 to -1.39 % (ff_hot and ss_cold). Then 40 mV holds both hot
   corners at code 31, but code 0 must swing between 20 mV and about 20.6 mV at ss_cold and
   21.2 mV at ff_cold, and the loop's ratio of ff_hot code 31 to ff_cold code 0 must fall from
   about 3 to under 2. The reference cut to 55 units gives 2.5. With the preamp loads halved as
   well the ratio came to 2.0, but the offsets moved by up to 12 %, so the loop would need a rework
   of its own, and even then both budgets would be met only at their edges. The scratch decks were
   not kept.

Sense and divider
-----------------

These were found with scratch decks of the sense and div2 chain at the four corners and at ff,
85 C, 1.62 V.

Preamp gates on the tank
   The PMOS pair needs 0.95 to 1.0 V of gate drive at ss_cold, so with its gates on a 0.6 V
   tank and a 1.62 V supply the tail had no room. A PMOS pass device in the mirror gate line did
   not conduct at the 0.47 V of ``ib`` either. The gates are now AC coupled through 45 fF MIM
   capacitors and held at vss through 65 kohm, and the pass device is an NMOS.

Self-biased inverter railed
   The first feedback device was a PMOS with its gate at vss, which cannot conduct near mid-rail
   with a threshold of 0.9 V. A 65 kohm res_high_po replaced it.

Low preamp gain
   Diode and cross-coupled NMOS loads put the preamp outputs at 0.79 V, which pushed the input
   pair into triode for a gain of about 0.3. Poly loads of 8 kohm (0.33 V drop) fixed it.

No inverter gain at ss_cold
   Vtn plus the magnitude of Vtp is about 1.7 V, more than the 1.62 V supply, so the self-biased inverter sits
   in weak inversion at its trip point and had a gain below 1 at 1.5 GHz. Two self-biased NMOS
   stages with mirror loads now give it about 350 mV peak.

Disabled divider drew current
   With the clock parked, internal TSPC nodes floated to mid-rail and drew 33 uA at tt. Weak
   keepers fixed it. They then slowed div2 until div4 stopped after 40 ns at ss_cold and 1.5 GHz.
   Widening the TSPC devices to 1.68/1.26 um and lengthening two keepers to L = 4 and 2 um
   restored it, with margin to 2.0 GHz.

Sense bias drawn in filter mode (open, small)
   The bias block sinks its 20 uA from the sense ``ib`` diode whether or not the sense is
   enabled, so 36 uW is spent in filter mode. A switch on that sink, driven by cal_en, will remove
   it.

Calibration logic
-----------------

Window constant wrapped
   The first window length was written as a 4-bit sum of 15 and 1, which wraps to 0. The timer and
   its constants are 5 bits wide.

d_cosim output delay
   d_cosim has its own ``delay`` parameter, 1 ns by default, on top of the bridge delays. The
   model line sets it to 10 ps.

TARGET wrapped under Verilator
   TARGET was first computed as one 64-bit product of 146400, 10^6 + d and 10^6 + h with an int
   literal. Icarus gave 147 for d = 0, but Verilator's constant evaluation gave 4294966125, whose
   low 8 bits (109) became the compare value, and the cal bench at tt ended on code 4 (756 MHz).
   The function now scales step by step in sized 64-bit literals, and both simulators give 147,
   143 and 151 for d = 0, -3 % and +2.5 %. The RTL bench runs on the computed value as well and
   checks it against the target line of every tank table.

vlnggen exits 0 on a failed build
   ``ngspice vlnggen`` returned 0 when Verilator failed, so the Makefile checks that the library
   exists.

Logic flow
----------

betal_cal goes through the stock OpenROAD flow on sky130hd, repaired and timed at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 % derate. div_clk is declared at
375 MHz, the 1.5 GHz tank over 4. The window and count_clear enter the div_clk domain under a
bounded delay with no hold check, and so does the read of the counts into the clk domain. After
the flow the routed netlist runs in the RTL testbench under Icarus.

Falling-edge counter missed 375 MHz
   The first routed run gave -0.144 ns of setup slack at the slow corner, from count_fall[0] to
   count_fall[1]. The saturating compare (``count_fall != '1``) formed the enable of every bit,
   so a 7-input AND and the enable mux sat behind the 0.92 ns clock-to-Q of the dfrtn_1. Each
   counter now sets a flag (full_rise, full_fall) as it steps onto 127 and counts only while the
   flag is low, which counts and saturates exactly as before. The slack is now 0.142 ns at the
   slow corner and the RTL bench and reset test still pass. Synthesis without ``-noabc`` gave
   -1.56 ns on the old counter, so the flow keeps it.

ABC period read as 20 ps
   ORFS takes the first number after ``set clk_period`` in the SDC as ABC's period in
   picoseconds, which made 20 ps of the 20 ns reference. The configuration now gives ABC the
   div_clk period (2667 ps). On the old counter this alone did not move the slack.

TARGET and count_sum absent from the routed netlist
   The RTL bench sets TARGET to 146 on the instance and reads ``dut.count_sum``. The routed
   netlist has no parameters and no count_sum net, so Icarus refuses the bench with GATE_LEVEL
   defined. The netlist carries the RTL's own TARGET of 143. A scratch copy of the bench that
   takes 143 and adds up the routed nets ``count_rise[6:0]`` and ``count_fall[6:0]`` under
   GATE_LEVEL fails no check. The RTL bench now keeps to the ports under GATE_LEVEL and takes
   TARGET from the tank tables, which the RTL run checks against the instance's own value, and
   the flow bench hands the gate-level run the same four tables. The routed netlist then fails
   no check (``signoff sim signoff/betal.toml flow --corner tt`` on commit 72a86d0).

Unit delay against the reset checks
   The cell models give flip-flops a delay of ``UNIT_DELAY`` and gates none. With ``#1`` the
   abort case failed, because the outputs reach their reset values two flip-flop stages after
   rst_n falls and the bench looks 1 ns later. The flow bench uses ``#0.1``.

Crossings of the ranges
-----------------------

The filter, startup and cal benches were run once outside CI, through a scratch configuration,
at ff, 85 C, 1.62 V, at ss, -40 C, 1.62 V with passives low and at ff, -40 C, 1.98 V with passives
high. Gain, bandwidth, S11 and the calibrated centre hold at all three (centre error 1.50 % and
1.54 % where the cal bench was run). Start-up at DAC code 0 takes 160 ns at ff, 85 C, 1.62 V, over
the 150 ns limit (open). At low codes the calibration cell's tail falls with the DAC current, and
its weak-inversion gm falls faster than the loss it must cancel, so r is lowest there. The least
headroom there is -49 mV, in the Q-cell tail.

Noise
-----

Noise figure of the gyrator (open, stretch row)
   Attempt 1, the first cut, gave 37.3 dB at tt with G_x near 16. M1 and the PMOS source into X
   dominated (104 and 58 nV/rtHz at the output against 1.8 nV/rtHz from each 50 ohm arm), because
   a current at X reaches the tank amplified by G_x = gm2/(w0 C_X). Attempt 2 doubled C_X (M2 at
   28/0.35 um), fed X from its own mirror through a long diode into one long source (M3, 20/2 um at
   0.27 V overdrive, no cascode) and widened M1 to 8 um. The noise bench gives G_x = 7.6 and
   34.0 dB at tt. The two M1 devices alone are 66 % of the output noise, so the figure cannot go
   under about 32 dB even with every other device silent. Q0 is at most G_x/(1 + gmb1/gm1), and
   Q0 of at least 5 with the bandwidth at ff_hot under 120 MHz holds G_x near 7.5, while
   compression caps gm_in. Reaching 15 dB needs M1's term about 60 times smaller, which means
   taking the gm1 loss off the tank, a different circuit.

   Attempt 3 raised the input pair's transconductance and left the core as drawn. Scratch copies
   of the gm netlist were run through the noise, filter and compression benches at tt with the
   extracted core of commit de8018d. The pair and its mute dummies were doubled in width, the
   tail mirror was doubled, then both were doubled, and then both were made 2.5 times larger.

   ======================== ======= ====== ======= ======= ======== ======== ===========
   gm netlist               gm_in   NF dB  G_x     gain dB BW MHz   S11 dB   P1dB dBm
   ======================== ======= ====== ======= ======= ======== ======== ===========
   pair 55 um, tail 144 um  1.59 mS 33.7   7.45    12.0    89.9     -34.7    -25.8
   pair 110 um              2.06 mS 31.6   7.59    13.9    91.4     -28.9    -27.5
   tail 288 um              2.22 mS 31.2   8.03    14.2    96.7     -34.2    -27.7
   pair 110, tail 288 um    3.06 mS 28.7   8.17    16.4    100.0    -28.2    -29.3
   pair 165, tail 360 um    4.07 mS 26.6   8.57    18.0    105.5    -24.4    -30.5
   ======================== ======= ====== ======= ======= ======== ======== ===========

   The two M1 devices stayed at 66 % of the output noise in every run. The figure fell only
   because the gain rose, by about 1.5 dB for each dB of P1dB, which puts it near 27.5 dB with
   compression at its -30 dBm limit. By the same trend, 15 dB would need P1dB near -38 dBm. The
   pair's drain current lands on the tank, so a larger tail moves the trim code down and widens
   the band. With both doubled, the filter bench gave 121.4 MHz at ff_hot, over the 120 MHz
   limit, against 111.9 MHz with the committed gm. The wider pair alone bought 2.1 dB for 1.7 dB
   of P1dB, 113.6 MHz at ff_hot and an S11 of -28.9 dB at tt, so gm was left as it is.

Cascode of the X source passes its own noise at RF
   In the first cut the X-source cascode gave 49 nV/rtHz at the output against 64 nV/rtHz from
   the device below it. The capacitance on the node between them lets the cascode's channel noise
   reach X at the centre, so a cascode does not quiet a source at 915 MHz.

A long PMOS on the shared vbp is no quieter
   With its gate on vbp, a longer X source runs at the DAC diode's overdrive. At L = 1 um its gm/I
   was 10.9 against 10.0 at 0.5 um. X therefore has its own mirror ending in a long diode, which
   sets 0.27 V of overdrive.

X-bias mirror out of saturation at 1.62 V
   Narrow 2/2 um NMOS units under the long PMOS diode left the mirror output 112 mV in triode at
   ss_hot and code 31, and the code-31 centre fell to 920 MHz, under the 942 MHz the DAC range
   needs. Wide 16/1 um NMOS devices keep it at least 173 mV and put code 31 at 1042 MHz.

Q0 falls as the trim code rises
   Every tank loss is a DAC-scaled current while w0 C_tank is set by the centre, so a sizing that
   trims higher gains gm_in but loses Q0. M2 at 42/0.35 um trimmed at code 17 with Q0 4.3 at
   ff_cold, and 32/0.35 um took ff_hot to 122 MHz of bandwidth. 28/0.35 um trims at code 13.

Compression limits the input pair
   The tank compresses gradually from about 10 mV a side, so gain and input P1dB trade dB for dB.
   With the cascode wells on their sources Q0 rose, and the 60 um input pair compressed at
   -30.05 dBm. At 55 um it is -29.8 dBm.

Crossings
---------

The crossings were run once on the schematic, outside CI, with a scratch configuration that adds
four corners to signoff/betal.toml: ss at -40 C and 1.62 V with passives low, ff at -40 C and
1.98 V with passives high, and sf and fs at 27 C and 1.8 V (ff at 85 C and 1.62 V with passives
high is the project corner ff_hot). Each ran the filter, headroom and startup benches, which
cover every block of the signal path and the sense and divider chain (startup_ns is read on
div_clk).

On commit 3d58a6c the ss cold crossing with passives low kept only 74 mV of headroom (gyrator
M2 with the oscillation on) and missed the offset row at 1.03 %, and ff_hot missed it at 1.24 %.
Both were mended by the tank level from an M2 replica and the preamp in the calibration cell,
and every crossing then met every row (commit efb2760, 16:45 to 17:05 UTC):

============== ======= ======== ========== ========== ========== ========= ============
crossing       trim    gain dB  BW MHz     S11 dB     headroom   start-up  offset error
============== ======= ======== ========== ========== ========== ========= ============
ff_hot         16      11.3     92.0       -22.3      152 mV     56 ns     0.42 %
ss_cold, low   16      16.5     53.5       -21.4      181 mV     31 ns     0.82 %
ff_cold, high  13      13.1     73.2       -24.6      235 mV     33 ns     0.16 %
sf             14      13.9     69.2       -34.5      194 mV     34 ns     0.33 %
fs             14      13.5     72.3       -34.6      231 mV     34 ns     0.24 %
============== ======= ======== ========== ========== ========== ========= ============

The swing at ff -40 C with passives high is 16.6 mV at code 0, under the 20 mV of the plan (see
the open entry on the swing above).

On the drawn core the crossings were run once more after the supply work, with the same scratch
configuration: the filter, headroom, startup, step and supply benches at the five crossings on
commit 0a0a057, the cal bench at each, and 8 mismatch samples of the cal bench at both cold
crossings. ff_hot comes from the workspace ``signoff run`` of the same commit and a supply run
with 30 samples. Every run completed. Only the offset row missed, 1.11 % at ss, 85 C, 1.62 V with
passives low against d = -2.75 %, and it was mended by recentring d (Core layout, design offset
after the supply bypass). The offset error below is from the same runs' offsets against the new
d = -2.57 %. The supply column is the worst of 30 samples and the centre column is the nominal
run, with the range over the 8 samples where they were run.

============== ===== ======= ====== ====== ======== ======== ====== ======== ==================
crossing       trim  gain    BW     S11    headroom start-up offset supply   centre
                     dB      MHz    dB     mV       ns       error  dB       %
============== ===== ======= ====== ====== ======== ======== ====== ======== ==================
ff_hot         18    10.2    111.9  -22.3  171.4    26.7     0.09   35.7     0.93
ss_cold, low   19    14.2    72.2   -21.4  169.2    13.9     0.75   33.3     0.14 (0.54 to 2.91)
ss_hot, low    20    12.5    89.1   -23.5  165.7    21.0     0.93   36.1     0.25
ff_cold, high  14    11.4    94.0   -24.6  229.3    9.7      0.20   33.3     0.26 (0.19 to 1.59)
sf             16    12.3    88.5   -34.7  182.9    12.8     0.26   34.4     0.23
fs             16    11.8    90.7   -34.8  227.3    15.9     0.10   38.2     0.32
============== ===== ======= ====== ====== ======== ======== ====== ======== ==================

The step decay stays at most 0.073 over the 10 samples at each crossing. At ff, -40 C, 1.98 V
with passives high the second window's div_clk periods spread by up to 1.28 % in 7 of the 9
runs, the swing settling after the step from code 16 to 8. That count is far below TARGET, so
the decision does not change, and the other windows spread by at most 0.28 %. The calibration
tank swings 21.7 mV (ff, -40 C, 1.98 V, passives high, code 0) to 58.0 mV (ss, 85 C, 1.62 V,
passives low, code 31) at the crossings.

After the supply repair the crossings were run a third time, on the drawn core of commit 2b42af1,
with the same scratch configuration (2026-12-25, 15:41 to 17:33 UTC, beside ``make plots``): the
filter, headroom and startup benches, the step bench over 10 samples and the supply bench on both
netlists over 30 samples at the five crossings, the cal bench at each, and 8 mismatch samples of
the cal bench at both cold crossings. ff_hot is from the clean-clone CI run of the same commit.
Samples 4 and 6 of the cal bench at ff, -40 C, 1.98 V with passives high ran past the bench's
20 minutes while other runs filled the machine; sample 4 was run again through signoff and
sample 6 from its own deck and post script, so every run completed. The same signoff runs also
started cal runs that are not part of this record (samples at ss, 85 C, 1.62 V with passives
low, and the carrier and no-reference cases at ff, -40 C, 1.98 V); they were stopped by their ids.
The offset error is against d = -2.65 %, the supply columns are the worst of 30 samples on each
netlist, and the centre column is the nominal run with the range over the 8 samples where they
were run, as the bench reads them.

============== ===== ====== ====== ====== ======== ======== ====== ======= ======= ===============
crossing       trim  gain   BW     S11    headroom start-up offset supply  supply  centre
                     dB     MHz    dB     mV       ns       error  drawn   sch.    %
============== ===== ====== ====== ====== ======== ======== ====== ======= ======= ===============
ff_hot         17    10.5   105.2  -22.3  170.6    22.6     0.17   40.8    35.9    0.51
ss_cold, low   18    14.8   65.1   -21.4  184.2    13.3     0.72   39.5    37.4    0.97 (0.36 to
                                                                                   6.31)
ss_hot, low    19    12.9   82.9   -23.5  171.2    18.6     0.93   41.5    36.9    0.14
ff_cold, high  13    11.8   86.9   -24.7  231.7    8.0      0.25   39.7    37.6    1.06 (0.03 to
                                                                                   3.49)
sf             15    12.7   81.8   -34.7  186.9    12.2     0.24   39.7    38.5    2.01
fs             16    12.2   85.5   -34.7  227.2    13.8     0.10   41.7    42.0    1.68
============== ===== ====== ====== ====== ======== ======== ====== ======= ======= ===============

Every nominal run holds every row. The step decay stays at most 0.091 over the 10 samples at each
crossing, the common-mode gain from vdd is -21.7 to -25.5 dB on the drawn core and -16.9 to
-19.5 dB on the schematic, and the calibration tank swings 22.2 mV (ff, -40 C, 1.98 V, passives
high, code 0) to 58.6 mV (ss, 85 C, 1.62 V, passives low, code 31). Where the bench's reading and
a fit of the ring differ (Benches and logic, ring baseline) the fit gives 0.69 % for the nominal
ss cold crossing, 0.79 % at sf and 0.57 % at fs.

Centre over mismatch at the ss cold crossing (open)
   Sample 4 at ss, -40 C, 1.62 V with passives low ends on code 21 and reads 6.31 %; a fit of its
   ring gives 965.0 MHz, 5.46 %, so this miss is not the baseline bias. Its windows show the
   calibration ring at 892 MHz on code 21 with 50 mV a side, against 880 MHz on code 18 with
   38 mV a side in the nominal run. The amplitude loop held a larger swing in this sample and
   the ring ran 7.6 % under the filter centre, against -3.1 % nominal and d = -2.65 %. Sample 7
   reads 3.14 % (2.81 % by the fit), and at ff, -40 C, 1.98 V with passives high sample 4 reads
   3.49 % (1.29 % by the fit). No row runs mismatch at a crossing, but the spread is larger than
   on the core before the supply repair, where both cold crossings stayed within 2.91 %. ``make
   records`` on commit 2b42af1 gives the offset at code 16 a sigma of 0.77 % over the startup
   bench's 10 samples at tt, against 0.385 % on commit 0647c27. A scratch run of the filter bench
   over 20 samples at tt on the schematic core with m1g held on vbcg in filter mode too gave the
   same spread of the filter-mode centre (sigma 6.74 MHz against 6.81 MHz), so the released m1g
   does not widen the filter's side of the offset; the calibration side is not yet traced.

Core layout
-----------

The core is drawn by layout/betal_core.tcl, which sources one Magic Tcl file for each block
(gyrator, qcell, calcell, dac), places the cells and wires them: the gyrators mirrored about the
axis with their tank risers on the calibration cell's tank ports, the tank capacitor halves
between them, the Q cell above, the calibration cell and the DAC below, and bias and supply rails
in a channel on each side, joined under the DAC. Each block was first brought to DRC clean and
LVS matched on its own. In the clean-clone CI run of commit c2f2af6 (2026-12-24 03:38 to 04:07
UTC) ``signoff run signoff/core.toml`` gave SIGNOFF PASS: DRC clean in Magic and KLayout, LVS
matched, the Q-cell cross-wire fault caught by LVS, and core_bandwidth 72.5 to 96.8 MHz at the
four corners; the area figure is 53,899 um^2. Entries that name no run were measured in the
workspace ``signoff run signoff/betal.toml`` of 2026-12-23 23:52 to 00:25 UTC, on the drawn core
before the Q cell's always-on part went to two units (a version whose commits were not kept).

Tank load from the wiring
   The drawn core adds about 143 fF to each tank node, 30 fF of it to ground, 29 fF to the Q
   cell's own gate node beside its coupling capacitor, 24 fF to the calibration pair's source and
   12.6 fF between the tank nodes. With 5 x 5 um tank halves the trim code reached 31 at ss_hot
   and the centre sat at the bottom of the range, so the halves are now 2 x 2 um, which puts the
   trim at 13 to 21 (filter bench on the extracted core).

Calibration cell wiring on the amplitude loop
   In the first cut of the drawn calibration cell the preamp inputs, outputs and detector gates
   carried 50 to 57 fF of wiring each. The preamp's pole fell near 500 MHz and the input and
   detector dividers lost the rest, so the loop held 75 to 123 mV a side and the offset moved to
   -15 to -18 % (startup bench at tt). The second cut puts the preamp, its input capacitors and
   the detector in one group on the axis, which leaves 15 to 18 fF on those nodes. The swing is
   then 34 to 51 mV at tt and 22.7 to 67.9 mV over the corners (still listed as cal_swing).

Design offset on the drawn core
   On the drawn core the startup bench gives offsets from -3.59 % (ss_cold, code 31) to -1.89 %
   (ss_hot, code 31), flat over codes at each corner, against -2.1 to +0.2 % on the schematic.
   d is the middle of that range, -2.75 %, as it was the middle of the schematic's, which puts
   TARGET at 143. Every code and corner then lies within 0.86 % of d, and the centre after
   calibration is within 1.87 % at every corner and 0.81 % over the 8 samples (CI run of commit
   c2f2af6). Before the Q-cell change below the range was -3.68 to -1.95 % and d was -2.8 %,
   with the same TARGET.

Design offset after the supply bypass
   With the bypass capacitors and the new gate tracks, the startup bench gives offsets from
   -3.50 % (ss_cold, code 31) to -1.82 % (ss_hot, code 31) at the locked corners and up to
   -1.64 % at ss, 85 C, 1.62 V with passives low (code 31), where d = -2.75 % left 1.11 % and
   missed the offset row. d was then set to -2.57 %, the middle of the offsets over the corners
   and their crossings, so every code, corner and crossing lay within 0.93 % of it. TARGET
   stayed 143, since 146.4 x (1 + d) x (1 + h) is 143.7, and the tank tables of the logic bench
   were made again with `make tank-tables`. The margin was thin at both ends, ss_cold and that
   crossing. The supply repair moved d again (Supply rejection on the schematic).

Bandwidth at ff_hot on the drawn core
   With the second cut of the calibration cell the bandwidth reached 100.6 MHz at tt and
   121.0 MHz at ff_hot, against 120. The filter bench at tt shows why. The schematic core trims
   at code 6 with r = 0.45 at Q code 4, while the drawn core, with its wiring on the tank, trims
   at code 16 with r = 0.35 and Q = 9.1. Every tank loss grows with the DAC current, and the Q
   cell's pairs, on the same current, gain less transconductance than that, so each unit
   cancels a smaller share of the loss at the higher code. Attempt 1, the always-on tail at
   6 um in a scratch netlist, gave 120.07 MHz. Attempt 2 makes the always-on part two units
   (tail 10 um, pairs 5 um), which gives 72.5 to 111.9 MHz over the five corners and Q = 10.1 at
   tt. Four units came closer to the plan's Q of 14 at tt (12.9, scratch netlist), but they
   trimmed ss_hot at code 22, where M10 under M4 (the X source's diode) keeps only 153 mV, and
   moved the offsets so that ss_hot missed the offset row at 1.01 %. With two units the drawn
   core also trims ss_hot at 22, one code above the scratch netlist because of the added unit's
   wiring, and M10 keeps 153.1 mV there (CI run of commit c2f2af6).

Supply rejection on the extracted core (attempts 1 to 3)
   The worst of 30 mismatch samples at tt was 25.7 dB (9 under 30 dB), against 40 dB on the
   schematic. Attempt 1 removed in a scratch netlist the 1.9 fF by which tankp couples more to
   vdd than tankn, and gave 24.7 dB, so the loss comes with the mismatch draw. The drawn rails
   give vbp 88 fF to vss and 36 fF to vdd, so at 915 MHz vbp no longer follows vdd and the PMOS
   sources see the supply on their gates. Attempt 2, 1 pF from vbp to vdd in a scratch netlist,
   gave 29.1 dB (3 samples under 30 dB). Attempt 3, 1 pF more from vbcasp to vdd, gave 24.5 dB.
   Both ran at tt with 30 samples beside a clean-clone CI run. With the Q cell's two always-on
   units the worst sample was 26.1 dB (CI run of commit c2f2af6).

Supply path into the tank's common mode
   A scratch copy of the supply deck at tt, code 16, prints each bias line's ripple and the
   tank's common-mode gain, which was -9.3 dB. vbp moved 0.17 V against vdd, vbcg 0.17 V against
   vss and vbcasp 0.57 V against vdd for each volt of supply. We then held the tank nodes at AC
   ground and read the supply current through every element on tankp, so that each path's
   share adds up (0.44 mA/V in all). The gyrator's M2 gave 0.60 mA/V, the input pair 0.24 mA/V,
   the tank source's cascode 0.14 mA/V and the calibration cell's steering pair 0.11 mA/V, at
   different phases. M2 carries the supply current that reaches X through M3's drain and gate
   capacitance and X's wiring to vdd and xgate, about 55 uA/V (10 fF), which G_x multiplies.
   With vbp, vbcg, vbn and xgate all held for AC by 1 nF, the common-mode gain was still
   -11 dB, so the X path is the largest and it is not a bias line. Holding vbcasp to vdd raised
   the M2 share to 0.72 mA/V, which is why attempt 3 made things worse.

Partial bypass of vbp and vbcg (attempt 4)
   The ripple left on vbp and vbcg opposes the X path, so a full bypass of both lines is worse
   than a partial one. Ideal capacitors were scanned in the scratch deck at the four locked
   corners, ff_hot and the five crossings. 2 pF from vbp to vdd with 1 pF from vbcg to vss gave
   a common-mode gain of -27.4 dB or lower at all ten, where 2 pF on both gave -21 to -24 dB and
   1 nF on both -11 dB. The ratio holds over the corners because both ripples are capacitive
   dividers of the same wiring. The core now has two 80/1 um PMOS capacitors a side on vbp and a
   65/1 um NMOS capacitor a side on vbcg, left and right of the Q cell beside the channels. A
   1 um gate keeps the channel's RC corner near 5 GHz. On the extracted core the common-mode
   gain is -26.7 dB (sf) to -32.9 dB (ff_cold), but the worst of 30 samples at tt was still
   33.9 dB and the nominal rejection only 35.0 to 39.3 dB (supply bench on a workspace build of
   the core before the change below, which was not committed, nominal runs at ten corners).

Switched-load gate tracks beside different nets
   With the common mode this low, the two tank nodes were still fed unequally. The gates of the
   calibration cell's switched loads (gmn, gmp) sit behind 100 fF from the tank, and their
   channel tracks had different neighbours. gmn had 13.5 fF to calb, which sits at vdd in filter
   mode, and 7.8 fF to r0, against 1.0 fF and nothing for gmp. Deleting those couplings in a
   scratch netlist took the nominal rejection from 36.7 to 53 dB. The two nets now share one
   track slot in each channel, each on its own half, with two empty slots either side, and each
   margin riser has an empty slot beside it. The core grew from 53,899 to 54,960 um^2. The
   nominal rejection is now 44.6 to 47.9 dB over the ten corners, the worst of 30 samples at tt
   36.6 dB and at sf 34.4 dB, and the common-mode gain -27.7 to -35.4 dB (supply bench, commit
   43cf8df). tankp still has 1.8 fF more to vdd than tankn, which is mostly offset by 1.4 fF
   more from tankn to the calibration cell's mirror gate, which follows vdd.

Kick capacitor diluted by the drawn steering gate
   The steering gate carries 70 fF of wiring in the drawn cell, so the 5 x 5 um kick capacitor no
   longer lifted it at enable and start-up took 177 ns at ff_hot and 113 ns at ss_hot at code 0.
   At 8 x 8 um it is 22 and 18 ns there.

Fingers extracted as separate transistors
   Magic writes every finger as a transistor, 425 in the core against 169 in the schematic, and
   a transient bench slowed by about three times: the startup bench at tt took about 12 minutes
   and the cal bench at tt did not finish in its 20 minutes. The project's netlist
   (betal/merge_core.py, from the core script's flat extraction) writes parallel fingers as one
   instance of one finger with m copies, and mult = m so that the kit's mismatch term sees the
   whole device. At the four corners the filter bench gives the same trim, gain and bandwidth as
   on signoff's own extraction to four digits. The cal bench at tt then took 10.3 minutes on one
   thread with nothing else running (2026-12-23 23:21 to 23:31 UTC). With trtol kept at 7 (see
   CI time below) it takes 9.6 minutes on one thread beside one other run (commit c2f2af6,
   2026-12-24 04:17 to 04:27 UTC) and 9.7 minutes beside seven other runs in CI. Writing the fingers instead as one device of nf fingers moved
   the trim by up to three codes, since the junction areas then enter the model in another way.

Headroom probed through the extracted core
   signoff rewrites device probes under the instance xcore for the extracted netlist, so the
   headroom bench now simulates a copy of the schematic core under names of its own
   (build/bench/core_schematic.spice, made by the Makefile). The trim code comes from the drawn
   core in the same deck, because the schematic core, without the wiring, trims about eight codes
   lower. Extraction adds capacitance only, so both sit at the same bias.

Sense input pair at ff_hot (headroom)
   At the drawn core's codes the least headroom was 148 mV at ff_hot in calibration, in the sense
   input MIP. Attempt 1, MIP at 4 um, gave 140.8 mV, since the margin is about the threshold less
   the drop on the load and not the overdrive. Attempt 2, loads RLP and RLN at 4.5 um, gives
   171.8 mV.

DAC switch source shorted two unit tracks
   In an earlier two-row DAC the bit-2 switch's source drop stood 0.2 um from a drain drop of the
   lower row and shorted unit1 to unit2 in LVS. The drops of different nets now stand at least
   0.39 um apart.

Resistor widths the kit does not draw
   The kit's res_high_po generator draws 0.35, 0.69, 1.41, 2.85 and 5.73 um only. The calibration
   preamp's loads and tail were 1 um wide, so they are now 1.41 um at the same number of squares
   (startup bench at the five corners, commit 912e8d2, within 0.5 mV and 0.03 % of before).

Serpentine resistors extract short
   A 0.35 um serpentine extracts about 4.16 um shorter than its segments, less 0.13 um per bend.
   Every long resistor is now drawn as straight segments joined in metal1, which LVS merges.

CI time over the plan
   The first clean-clone CI run of the drawn core took 32.3 minutes on 8 cores against 30, with
   204 CPU minutes of which the 15 cal runs took about 160. The mismatch samples started at 10
   minutes, as the first cal runs ended, and the carrier and no-reference cal runs, queued after
   them, started at 20 minutes and ran alone for the last 7. With those two rows ahead of the
   mismatch row the run took 34.6 minutes, since the last two samples then waited for a free
   worker until 18 and 23 minutes, so the earlier order is kept. The cal runs were slow because
   ngspice cuts trtol from 7 to 1 for the whole circuit when XSPICE A devices are present (the
   logic's d_cosim instance and its bridges). With ``set xtrtol=7`` the cal bench keeps the
   default step control of the startup bench, which gives d. Two runs of the cal bench at tt on
   commit c2f2af6, side by side on one thread each with signoff's own ngspice set-up, took 164k
   time points and 9.6 minutes at trtol 7 against 198k and 11.3 minutes at trtol 1. Both ended
   on code 16, and the ring read 908.8 and 914.7 MHz against 911.3 MHz from the filter bench's
   AC peak at that code. The CI run of commit c2f2af6 took 28.5 minutes, with 183 CPU minutes,
   134 of them in the 15 cal runs (8.5 to 10.4 minutes each beside the others, the
   no-reference run 6.7). The same configuration took 31.1 minutes in the CI run of commit
   d8ea2da, with every run about 9 % slower, so the margin was not enough. The cal bench now
   also sets ``.option klu``. At tt on one thread KLU took 7.8 minutes against 9.6 with Sparse
   1.3, on the same 163,772 time points and with the same ring reading and DAC code (commit
   d8ea2da, 05:05 to 05:13 UTC). The CI run of commit b5a5898, the first with KLU, took 25.8
   minutes with 170 CPU minutes, 120 of them in the cal runs (7.8 to 8.7 minutes each), and gave
   the same figure for every row as the run of c2f2af6.

   A clean-clone run of commit 7522b1c (06:24 to 07:29 UTC) was started at the lowest priority on
   six cores while bench work took the rest of the machine. Three of its eight mismatch cal runs
   had not finished after the bench's 20 minutes and the run failed on centre_mismatch, with
   every other binding row as in the run of b5a5898. CI timings are only taken on an otherwise
   idle machine.

   The clean-clone CI run of commit 2b42af1 (2026-12-25, 15:02 to 15:41 UTC, beside the build of
   a scratch copy and one compression run for its first 4 minutes) took 39.1 minutes, over the
   35 of the plan. The core's new devices slowed each cal run to 9.7 to 10.7 minutes (149 CPU
   minutes for the 15), and the two new supply rows (270 runs, 28.5 CPU minutes) stood before the
   mismatch row in signoff/betal.toml, so its eight cal runs started at 17.5 minutes instead of
   when the first cal runs ended at 11, and the carrier and no-reference runs, after them, ran
   for the last 4 minutes with nothing beside them. The supply rows now follow the cal rows, so
   that their short runs fill the workers beside the long ones.

   The clean-clone CI run of commit 3f2765f, with that order and nothing else running
   (2026-12-25, 17:34 to 18:19 UTC), started the mismatch cal runs at 18.5 minutes, as the first
   ones ended, and took 44.4 minutes. Its first five cal runs took 17 to 19 minutes each against
   10 to 11 in the run of 2b42af1, the mismatch runs then 11 to 12, and the startup and step runs
   of the same minutes were 1.2 to 1.6 times slower than in that run, on the same netlists, so
   the machine ran slower. The clean-clone CI run of commit 41ec5e3, which differs from 3f2765f
   only in the README, took 32.6 minutes (18:28 to 19:01 UTC, nothing else running), with its
   first five cal runs at 8.3 to 9.1 minutes and the same figures. With the new order CI stays
   under the plan's 35 minutes at that speed of the machine, and not at the speed of the run of
   3f2765f; the 15 cal runs on the repaired core take 149 CPU minutes in the run of 2b42af1,
   against 120 before it, so the margin is small.

Tank risers drawn on the wrong side
   The core script took the calibration cell's tankp x, which is negative, as a distance, so both
   tank halves were wired across and tankp met tankn. LVS caught it.

Guard rings shared between generated cells
   Gyrator devices placed with their guard rings overlapping gave Magic's "can't abut or partially
   overlap between subcells" errors and mcon spacing errors at the corners. The devices now stand
   0.3 um apart with their own rings, and an n-well fill joins the wells of one row.

Calibration run on the drawn core
   We read the tank, X, div_clk, DAC code, cal_en and mute of the cal bench at tt from the
   clean-clone CI run of commit c7a5aea. X came from a scratch copy of the bench that also saves
   it, with the same result (code 16, 0.68 %). In each of the five windows the tank swings a
   steady 44 to 49 mV a side, and X swings 1.04 times the tank. The div_clk periods stay within
   0.28 % of each other, with no short pulse. The counts are 141, 158, 150, 146 and 144 half-cycles
   against TARGET 143, so only the first trial bit is kept. The swing overshoots at each DAC step
   and settles before the next window opens. mute rises 120 ns before the first window, and the
   ring dies within 100 ns of done. At each two-bit DAC step the buffers pass an intermediate code
   for under 0.1 ns, which is too short to reach the DAC.

Calibration run after the supply work
   We read the tank, X, div_clk, DAC code, cal_en and mute of the cal bench at tt on commit
   0a0a057, from a scratch copy of the workspace run that also saves X, with the same result
   (code 16, 0.08 %). cal_en rises at 151 ns and mute at 270 ns, 120 ns before the first window.
   In the five windows (codes 16, 24, 20, 18 and 17) the tank swings a steady 44 to 49 mV a side,
   with under 1.2 mV between the start and the end of a window, and X swings 1.04 to 1.06 times
   the tank. The div_clk periods in each window spread by 0.10 to 0.30 %. Only the first trial
   bit is kept. mute and cal_en fall with done at 2.45 us, and the ring is gone 50 ns later.

Supply rejection on the schematic
---------------------------------

The specification's supply row names the schematic, while every bench of signoff/betal.toml
simulated the drawn core, so the supply row had never run on the schematic. The supply bench is
now two decks that share their sources and measurement (bench/supply_measure.spice): one of the
drawn core and one of the schematic copy of the core that the headroom bench also uses. Both
drive the control pins from sky130_fd_sc_hd__buf_2 cells on the shared vdd, as ``betal`` does,
search the trim code on the AC centre, and print the trim code, the rejection and the tank's
common-mode gain from vdd. The project row ``supply_rejection_schematic`` runs the schematic deck
with 30 samples at every corner, and ``supply_rejection_corners`` runs the drawn core at the four
corners that the locked row does not.

Partial bypass tuned to wiring the schematic lacks
   On commit 308a014 the schematic core gave 24.2 dB in the worst of 30 samples at ss_cold and
   26.3 to 29.2 dB at the other corners, with a common-mode gain from vdd of -14.6 to -17.9 dB,
   where the drawn core gave 32.5 dB or more. The partial bypass of vbp and vbcg (Core layout,
   partial bypass) was sized so that its ripple cancels the supply current that reaches X
   through the drawn core's wiring. The schematic has no such wiring, so there the ripple was
   left on its own.

A bypass for both views (supply on the schematic, attempt 1)
   Ideal capacitors on vbp and vbcg were scanned in scratch copies of both decks at tt, 144 pairs
   of values. No pair took the common-mode gain under -17.5 dB in both views at once.

Wire loads copied into the schematic (attempt 2)
   The extracted core's coupling capacitors were copied onto the schematic core in a scratch
   netlist. Only the full set of 668 couplings reproduced the drawn core (trim code 17 against
   16, common-mode gain -32.2 against -30.7 dB at tt), and the couplings of the core level alone
   gave -18.8 dB. With the full set the worst of 30 samples at ff_cold was 27.6 dB. A rejection
   that rests on cancelling the wiring moves with every wire, so this route was dropped.

Supply paths cut at their sources (attempt 3)
   A scratch copy of the schematic deck at tt held the tank nodes at AC ground and read the supply
   current through each element on tankp. X through M3 gave about 187 uA/V, the input pair's tail
   99 uA/V in phase and 48 uA/V in quadrature, and the Q cell's tails, the calibration cell and
   the tank source the rest. Each path is now cut where it starts:

   - M3, its diode M4 and C1 sit on vddx, fed from vdd through RF (res_high_po 5.73 x 5 um, about
     356 ohm) and held by MCF (an NMOS capacitor of 120/4 um, about 3.8 pF), a corner near
     120 MHz with a drop of 10 to 25 mV. M9 and M10 went from 16/1 to 48/1 um, so that M10 stays
     saturated under M4 at 1.62 V after that drop.
   - Every tail of the Q cell carries an NMOS capacitor to vss (15/1 um fingers, about 0.24 pF a
     unit pair), and the input pair's tail one of 60/2 um (about 0.93 pF).
   - The M1 gates of both gyrators join on m1g, fed from vbcg through RG (about 106 kohm), so m1g
     holds still for the differential signal and follows the common mode. The tank's
     common-mode resonance moved from about 1.2 GHz to 0.7 to 0.8 GHz.

   A capacitor on the tank source's node (tsrc) widened the band at tt from 60 to 74 MHz in the
   scratch deck, and wider M3 and M4 cost Q, so neither was kept. With m1g floating in
   calibration too, the swing at ss_cold rose by 8 to 14 mV and the offsets moved by up to -1 %,
   so MSW, a PMOS switch in vbcg's well driven from cal_en through an inverter on vddx, ties m1g
   to vbcg while cal_en is high.

vbcasp ripple on the drawn core
   The first extraction of the core drawn this way gave a common-mode gain of -13.6 to -15.9 dB
   and 31.0 dB in the worst of 30 samples at tt. vbcasp rippled through its 60 to 70 fF of
   couplings to vbcg and vbn, and it sets the gates of the tank source's cascodes. With X on vddx
   holding vbcasp to vdd no longer feeds X, so four PMOS capacitors of 80/1 um now join vbcasp to
   vdd beside the Q cell, two a side, next to the vbp ones. The core grew from 54,960 to
   64,557 um^2.

Supply rejection after the repair
   In the clean-clone CI run of commit 2b42af1 (2026-12-25, 15:02 to 15:41 UTC) the worst of 30
   samples is 40.7 dB at tt, 40.0 dB at ss_cold, 41.0 dB at ss_hot, 38.8 dB at ff_cold and
   40.8 dB at ff_hot on the drawn core, and 42.1, 37.1, 36.0, 37.8 and 35.9 dB on the schematic
   core. The common-mode gain from vdd is -22.5 to -24.2 dB on the drawn core and -17.4 to
   -19.2 dB on the schematic, so the rejection no longer rests on a cancellation. The bypass of
   vbp and vbcg stays as drawn. Every other row holds at every corner, and the least headroom is
   167.3 mV (ss_cold, the input pair's tail).

Design offset after the supply repair
   The startup bench gives offsets of -3.58 % (ss_cold, code 31) to -1.93 % (ss_hot, code 31) at
   the corners, and -3.37 to -3.11 % at ss, -40 C, 1.62 V with passives low, -2.65 to -2.40 % at
   ff, -40 C, 1.98 V with passives high, -2.34 to -1.72 % at ss, 85 C, 1.62 V with passives low,
   -2.89 to -2.62 % at sf and -2.75 to -2.63 % at fs (workspace runs of the startup bench on the
   core of commit 2b42af1). d is now -2.65 %, the middle of -3.58 and -1.72 %, so every code,
   corner and crossing lies within 0.93 % of it. TARGET stays 143, and the tank tables were made
   again with ``make tank-tables``.

Calibration run after the supply repair
   We read the DAC code, cal_en, mute, done, div_clk and the differential tank voltage of the cal
   bench at tt from the clean-clone CI run of commit 2b42af1, and X on both sides from the same
   run deck (CI run of 3f36da0) with X added to its saved nodes, which ends the same way (code 15,
   902.5 MHz). X swings 1.03 to 1.05 times the tank in every window. cal_en rises at 151 ns and mute at 270 ns;
   mute and cal_en fall with done at 2.45 us. In the five windows (codes 16, 8, 12, 14 and 15)
   the tank swings 39 to 45 mV a side. After the step from code 16 to 8 the swing falls from 44.8
   to 39.4 mV through window 2, and the div_clk period rises from 5.08 to 5.18 ns over the
   window's first six periods and settles at 5.15 ns. That smooth settling, with no short pulse,
   is the 2.06 % period spread that the post script prints for the window. Its count, 122
   half-cycles against TARGET 143, is far from the decision; the other windows spread by at most
   0.31 %. The ring falls under 1 mV within 17 ns of done. The run ends on code 15.

Benches and logic
-----------------

Ring baseline averaged while the calibration ring dies (open)
   In the clean-clone CI run of commit 2b42af1 the centre over the 8 mismatch samples at tt reads
   0.06 to 3.81 %, the worst being sample 4 at 949.8 MHz on code 16. The cal bench reads the
   centre from six rising zero crossings of the ring after the input step, less the ring's mean
   from 2.45 to 2.59 us. That average starts at done, while the calibration oscillation still
   swings 160 to 220 mV peak to peak for about 15 ns, and in sample 4 it came out 0.40 mV under
   the settled level (-2.69 against -2.29 mV), against a ring that decays from 3.1 to 1.1 mV over
   the periods read. The crossings then drift through the decay: the single periods of sample 4
   read 940.7 to 986.5 MHz. A fit of the same ring with a decaying sinusoid and a constant
   (scratch script on the run's cal_run.txt) gives 933.1 MHz (1.98 %) for sample 4, 933.4 MHz
   for sample 7 (read 937.0) and 909.3 MHz (0.62 %) for the nominal run (read 902.5 MHz, 1.36 %).
   In the crossing runs (Crossings) the largest difference is 2.2 %, sample 4 at ff, -40 C,
   1.98 V with passives high (read 947.0 MHz, fit 926.8 MHz).
   Starting the average after the calibration ring has died would remove the bias. The bench is
   unchanged, so the rows still judge the crossing reading.

Repeated breakpoint voided a mismatch sample
   In the ``signoff run`` of commit 9301873 (17:53 to 18:35 UTC) ngspice wrote the time 1.8701 us
   three times in sample 6's div_clk file, and the cal post script refused the file because time
   did not increase. Transient reads now keep the last of a repeated time and still refuse time
   that goes back; the sample then reads 0.17 %.

Calibration runs stopped at the corners of the clock pulse
   At ff, -40 C, 1.98 V with passives high, 3 of 8 mismatch runs of the cal bench on the drawn
   core stopped with "Timestep too small" at 1.31 us. After the supply bypass, sample 1 there
   stopped at 1.68 us and the nominal run at ff_cold at 0.96 us (commit 43cf8df). Every stop fell
   on a corner of the 50 MHz pulse source, and ngspice named a node of the input network as the
   trouble. Scratch copies of the two run folders stopped at the same time with ``itl4=100`` and
   without KLU, and with 300 ps edges the stop moved to a later clock corner. Gear integration
   and a trtol of 1 both let the runs finish, but they leave the step control of the startup
   bench, which gives d, and the ff_cold centre then read 1.29 % and 1.52 % off against 0.70 %
   with the source below. The clock is now a smooth source, vdd/2 (1 + tanh(20 sin(2 pi 50 MHz
   (t - 10 ns)))), with 0.35 ns edges through the same 50 ohm, so it sets no breakpoints. Both
   runs then finished on code 13, at 0.70 % (ff_cold) and 0.19 % (the sample).

Vectors lost between analyses
   In ngspice control scripts a vector made by ``let`` belongs to the plot of the last analysis,
   so the supply voltage and the trim results vanished at the next ``ac`` or ``tran``. Values
   carried across analyses are now ``set`` variables.

Plot numbering in the noise bench
   ngspice numbers plots of one kind across the whole run, so after the trim search the noise
   density plot was noise10 and ``setplot noise1`` failed, which voids the run. The bench now reads
   the current plot right after ``noise``.

Comparisons read as redirects
   ``let x = a > b`` in a control block is an output redirect, which voided the first cal run.
   The benches use ``gt``.

Carrier stopped abruptly
   The first carrier run stopped the 910 MHz carrier at once at 2.45 us. That left the 10 nF input
   couplings charged, and their 1 us recovery bent the baseline of the ring, so the same DAC code
   read 945 MHz instead of 932 MHz. The carrier now fades out over 150 ns, and both runs read the
   same centre.

Reset test stimulus at time zero
   The first reset test drove ``rst_n`` low from its declaration. No edge reaches the
   asynchronous reset flops that way, so nine outputs read X before the first clock edge. The
   pin now starts undriven and is pulled low at 1 ns, as it is at power-up.

Model
-----

The model bench fits the model's parameters to block runs at its corner and compares the model's
centre with the filter's AC centre on transistors at all 32 DAC codes (model_agreement row). The
extracted core's inner nets carry no labels, so the block runs reach the core's ports only: the
DAC's output level ``vbp`` at every code, the DAC's output diode against a forced ``vbp``, and the
tank impedance across ``tankp`` and ``tankn`` at six forced bias levels and every Q code.

Diode sweep in fixed volts
   The first diode sweep ran from 0.45 to 0.95 V. At ss_cold ``vbp`` lies from 0.36 to 0.44 V, so
   the DAC currents could not be read and the bench stopped. The sweep now spans the ``vbp`` range
   of the code run with 30 mV each side, at 2 mV steps.

Starting point of the tank fit lost
   The linear fit B = wC - 1/(wL) that starts the tank fit took w and 1/w as columns of one least
   squares problem. Their scales differ by about 1e19, so the solver dropped the 1/w column and
   the starting L came out negative. Both columns are now scaled by 1e9.

Model against transistors in mismatch samples
   ``signoff sim signoff/betal.toml model --corner tt --samples 4`` gave 0.15 % at the nominal
   run and 1.6 to 3.8 % in the samples. Each block run of a sample is an ngspice run of its own,
   and it draws its own mismatch, so a sample's DAC, tank and filter runs are three different
   circuits. The agreement row is judged on the nominal runs, and the records draw the spread of
   each parameter group on its own, as the block runs give them.

PMOS devices biased backwards in the noise model
   BSIM4 reports a PMOS device's vgs, vds and vbs with the type's sign taken out. The first
   device deck of ``betal.model_noise`` applied them as they were, so every PMOS had its drain
   junction forward biased, and the X sources came out as the largest contributors (35.7 dB in
   all). The deck now negates them for PMOS. The model then gives 33.6 dB at tt against 33.7 dB
   from the noise bench, with the two M1 devices at 68 % of the noise against 66 % in the bench.

Always-on units of the filter post script
   ``betal.filter_post`` fitted Q0 with one always-on Q-cell unit by default, while the Q cell's
   always-on tail has been two units since the drawn core. Its q0, r_nominal and r_max figures,
   which no row judges, were therefore off. The unit count is now a required option, and the
   filter bench gives 2.
