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
   and a tail under vdd do not both fit in 1.62 V at the slow corner (open, attempt 1).

Reference pin left floating
   The first bias schematic had separate ``iref`` and ``vbn`` ports with the NMOS diode on
   ``vbn``, so the bench current went nowhere and the whole IP sat at zero current. The diode now
   sits on ``iref`` itself and the DAC units mirror that node.

Calibration oscillator
----------------------

Strong-inversion calibration cell
   A calibration cell built like the Q-cell units (eleven 1.25/0.5 um pairs on 10 uA tails) gave
   200 mV a side and ran 26 to 36 % below the filter-mode centre. The pair stays linear far
   beyond the 40 mV we want, so only the gyrator's own compression stops the growth. We made the
   pair short and wide (L = 0.15 um), so that it runs near weak inversion and compresses early.

Too little negative conductance in the full circuit
   With three such units (30 uA) the tank did not start in the full circuit, because the sense
   inputs and the dummy pairs lowered Q at code 4 from 14 to 11.4. An AC run with the cell
   enabled gave r = 0.87. Six units gave r between 1.13 (code 0) and 1.3 (code 31) but a start-up
   of 202 ns at code 0. Eight units (80 uA at mid code) start within 89 ns at every code.

Calibration-to-filter offset (open)
   In the final sizing the tank swings 51 to 97 mV a side from code 0 to code 31 at tt, and the
   oscillation runs 5.9 to 9.4 % below the filter-mode peak at the same code. Over the four
   corners the offset spans -4.4 to -9.4 % (startup bench in the ``signoff run`` of 2026-12-23,
   05:13 UTC). TARGET takes out the offset at the calibrated code of the typical corner, and the
   centre rows pass at every corner, but the spread over codes is several times the +-1 % of the
   plan. Attempt 1 was the sizing above. The amplitude is set by the compression of the
   calibration pair against a loss that itself falls as the frequency drops, and a regulated
   tail is the next step.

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
   Vtn plus |Vtp| is about 1.7 V, more than the 1.62 V supply, so the self-biased inverter sits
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

vlnggen exits 0 on a failed build
   ``ngspice vlnggen`` returned 0 when Verilator failed, so the Makefile checks that the library
   exists.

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

Noise figure of the gyrator (open)
   ``.noise`` gives 37.3 dB, against the stretch limit of 15 dB. M1 and the PMOS source on node X
   dominate (104 and 58 nV/rtHz at the output, against 1.8 nV/rtHz from each 50 ohm arm), because
   a current at X reaches the tank amplified by gm2/gm1, about 16 here. Attempt 1 is the present
   sizing. A larger C_X with a larger gm1 lowers that gain at the cost of Q0.

Benches and logic
-----------------

Vectors lost between analyses
   In ngspice control scripts a vector made by ``let`` belongs to the plot of the last analysis,
   so the supply voltage and the trim results vanished at the next ``ac`` or ``tran``. Values
   carried across analyses are now ``set`` variables.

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
