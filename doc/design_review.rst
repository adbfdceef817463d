Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and
the plan and who worked concrete cases by hand. A second reading of the plan added the
injection-lock case (row 8). The first transistor cut was then run at the corners, at crossings and
over mismatch samples, and a revision of the plan was read again; rows 9 to 17 are its findings. The
drawn core was then measured in CI, at six crossings and with a deck that prints each bias line's
ripple, and the plan's later part was read once more; rows 18 to 23 are the findings that concern
the specification's rows. Row 24 came from running the supply row on the schematic, and row 25
from reading the documents against the runs. The findings on power-down, retuning and the
868 MHz band come with those modes. This page keeps each finding with the run in this project
that covers it. Figures are from the schematic at the typical corner, from the runs named in the
last column, from the ``signoff run`` of this configuration on 2026-12-23 (09:49 to 10:10 UTC, commit 0b58361), unless the
row says otherwise. Rows 10, 11, 13 and 15 give the bench runs of commits efb2760 and 912e8d2 on the
same day, 16:30 to 17:45 UTC.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Calibration where the gyrator is strongly nonlinear: with X swinging four times the tank
       and up to 150 mV of tank swing, M2 cuts off at ss_cold and the oscillation runs 5 to 39 %
       below the filter centre, more than TARGET can trim.
     - serious
     - Gyrator sized for an X swing near the tank swing (X over tank amplitude 0.95 to 1.12
       over codes and corners). The calibration pair is short and wide so it compresses early.
       Still open and listed: the tank swings 39 to 113 mV a side and the offset runs from -4.4
       to -9.4 % over codes and corners, against +-1 % in the plan. The centre rows pass at every
       corner (1.0 to 1.9 %) because the offset at the calibrated code moves less than that.
     - startup bench (tank and X amplitudes, ``osc_mhz``, ``filter_mhz`` and ``offset_pct`` at
       codes 0, 16 and 31), every corner; cal bench, every corner
   * - 2
     - Q, bandwidth and gain fail together at the corner floor (Q0 = 3, r spread 15 %, PTAT
       bias raising go1 with temperature).
     - serious
     - The gm1 loss is made the largest loss and the input pair is moved to L = 0.35 um, so the
       Q cell tracks most of the loss. Over the four corners Q0 is 5.5 to 7.0, r is 0.37 to 0.46
       at code 4 and 0.59 to 0.72 at code 7, Q at code 4 is 9.4 to 12.8 and the bandwidth 72 to
       98 MHz. The drawn core trims about ten codes higher, so the Q cell's always-on part is two
       units there. Q at code 4 is then 8.2 to 12.7 and the bandwidth 72.5 to 111.9 MHz over the
       five corners (CI run of commit c2f2af6).
     - filter bench (``q0``, ``r_nominal``, ``r_max`` beside gain, bandwidth and S11), every
       corner; step bench at codes 0, 16 and 31 with 10 mismatch samples
   * - 3
     - An NMOS input pair on a 0.45 V tank has no headroom at ss_cold and at ff, 85 C, 1.62 V.
     - serious
     - PMOS input pair with its gates at ``vcm`` (0.26 V) from the termination's centre tap and
       a plain PMOS tail from vdd.
     - headroom bench at every corner (row 13); gain row at every corner (11.3 dB at worst)
   * - 4
     - The input pair's fixed current flows in M2, so code 0 loses more current than the square
       root law expects and one LSB moves f by up to 3.2 %.
     - moderate
     - Every DC current into a tank node mirrors the DAC output: gyrator sources, input tail,
       Q cell and calibration cell all hang on ``vbp``.
     - model bench over all 32 codes at every corner (project row ``model_agreement``): the
       model's centre is within 0.23 % of the transistors' (CI run of commit c7a5aea)
   * - 5
     - The DAC range has no margin, and code 31 runs above the sense and counter budgets.
     - moderate
     - Base of 18 LSB: the filter centre runs from 646 to 1103 MHz over the codes at tt, f(0) is
       664 MHz at ff_cold and f(31) is 991 MHz at ss_hot. Sense and div4 work to 1.5 GHz, and
       the counters saturate.
     - startup bench (``div_ratio`` 0.25 at code 31); logic bench (1.5 GHz and 2 GHz tanks);
       model bench on the extracted core: f(0) is at most 640 MHz (ff_cold) and f(31) at least
       999 MHz (ss_hot) over the five corners (CI run of commit c7a5aea)
   * - 6
     - CI time has no margin: 165 CPU minutes and a trrandom source stepping through the whole
       run.
     - moderate
     - Source noise is a seeded PWL over the first 600 ns only, the step bench carries no noise,
       and each bench runs its DAC codes in one run.
     - a clean-clone CI run took 11.8 minutes on 8 cores and the cal bench at tt 6.9 minutes on
       one thread (README, run times)
   * - 7
     - The planted DAC-bit swap can go uncaught when only codes 0, 8, 16, 24 and 31 are compared.
     - moderate
     - Plant the dac[3]/dac[4] swap and compare all 32 codes.
     - planted fault ``dac_swap``, caught by ``model_agreement`` with errors of 14.1 to 17.4 %
       over the five corners (CI run of commit c7a5aea)
   * - 8
     - A -30 dBm carrier at 910 MHz present at reset release injects about 10 uA a side and can
       pull a trial oscillation by up to 70 MHz, so the filter ends 5.5 % high with ``cal_fail``
       low.
     - serious
     - After the start step the logic raises ``mute``, which steers the input pair's tail to a
       fixed-gate dummy pair on the tank until done. The pair stays on during start, because the
       source noise must start the oscillation.
     - project row ``centre_carrier``: the cal bench at tt with the carrier present from reset
       until it fades out at 2.45 us ends on the same code as without it (1.90 % against
       1.88 %)
   * - 9
     - Noise and Q0 are tied in this gyrator (Q0 is at most G_x = gm2/(w0 C_X), the gain from a
       noise current at X to the tank), and the first cut's noise figure was 37.3 dB with G_x
       near 16.
     - serious
     - One attempt: C_X doubled, X fed from its own long-device mirror with no cascode, G_x 7.6
       with Q0 at least 6.3. The noise figure is 34.0 dB at tt on the schematic and 33.7 dB on
       the drawn core (CI run of commit c2f2af6). The two M1 devices are 66 % of the output
       noise, so the 15 dB stretch row stays listed with that analysis.
     - noise bench (``g_x``, ``noise_share1_pct`` to ``noise_share3_pct`` beside ``nf_db``);
       filter bench ``q0`` at every corner; step bench at Q code 7 with 10 samples
   * - 10
     - The calibration-to-filter offset moved with the oscillation amplitude (-4.4 to -9.4 %),
       and TARGET = 135 was fitted to one run.
     - serious
     - A regulated calibration cell holds 21 to 30 mV a side and switches in, in filter mode,
       the capacitance its pair adds when on. TARGET comes from d and h in the RTL, d being
       the middle of the offsets over codes and corners: -1 % on the schematic, -2.75 % on the
       drawn core. A resistor-tailed preamp ahead of the amplitude detectors lets the swing
       rise with temperature as the offset at zero swing asks. On the drawn core the offset lies
       within 0.86 % of d at every corner and code, and the centre after calibration within
       1.87 % (clean-clone CI run of commit c2f2af6, 03:38 to 04:07 UTC). The swing runs 22.7 to
       67.8 mV a side against the plan's 20 to 40 mV (listed).
     - startup bench ``offset_error_pct`` (project row ``offset_error``) at every corner; cal
       bench at every corner and over 8 samples
   * - 11
     - The mute edge opened the first window on a collapsed oscillation (div_clk periods of 9.4
       and 6.4 ns against 4.72 ns).
     - moderate
     - mute rises six reference cycles before the first window; the tail current is steered at
       the tail by make-before-break switches, so vbp is not kicked. A hold capacitor on the
       calibration cell's steering gate keeps the swing through a DAC step, so window 2 no
       longer counts a collapse (spread 3.35 % before, 0.21 % now).
     - cal bench ``period_spread_pct_w1`` to ``period_spread_pct_w5``
   * - 12
     - The search error is one-sided, up to one LSB (3.3 % low at code 0).
     - serious
     - TARGET is raised by h = 0.73 %, half the step from code 16 to 17. The two counters keep
       their own window synchronisers, so the sum can be odd.
     - cal bench at ff_cold (code 12); the RTL bench around the model's tank tables at the four
       locked corners
   * - 13
     - Tails without headroom at 1.62 V (Q-cell tail -121 mV at ss_hot).
     - serious
     - Q-cell pairs AC-coupled and biased at vss, vcm at 0.09 V, the input tail steered at the
       tail, PMOS cascodes in wells on their own sources, and the tank level made from an M2
       replica's Vgs (0.35 to 0.48 V over the corners). At the codes the drawn core trims to,
       the sense loads at 4.5 um, the least headroom is 153.1 mV (ss_hot, calibration, M10 under
       the X source's diode at code 22) in the CI run of commit c2f2af6.
     - headroom bench ``headroom_mv`` (project row ``headroom``) at every corner and crossing,
       in filter mode and once the calibration loop has settled
   * - 14
     - The centre could not be measured where Q is low (ff, 85 C, 1.62 V: the ring died before
       its eleventh crossing).
     - serious
     - The cal bench reads five ring periods after a 20 mV step. The crossing is a project
       corner, ff_hot, so every row without a corner list runs there.
     - cal, filter and startup benches at ff_hot
   * - 15
     - The main figure had no mismatch row.
     - moderate
     - Project row ``centre_mismatch``: the cal bench over 8 fixed-seed samples at tt. Sample 2
       lost its oscillation until the amplitude detectors got a preamp; on the drawn core all 8
       samples end within 0.81 % (CI run of commit c2f2af6).
     - that row
   * - 16
     - The gain, compression and noise budgets of the revision did not agree.
     - moderate
     - Gain budget 10 dB, compression at least -30 dBm (the input pair is 55 um for that), noise
       from the estimate of row 9.
     - compression bench (-29.8 dBm at tt); gain row
   * - 17
     - The plot generator needed a package that nothing installed.
     - minor
     - ``make plots`` installs matplotlib and draws every committed PNG: the filter response and
       the centre against code at the four corners on the extracted core, a calibration run at
       tt, the model's yield histogram and the core layout, rendered by KLayout.
     - ``make plots`` in a clean clone
   * - 18
     - The supply reaches the tank's common mode and the two sides' mismatch turns it
       differential: 26.1 dB in the worst of 30 samples at tt on the extracted core, with a
       common-mode gain of -9.3 dB from vdd to the tank.
     - serious
     - Each path was measured as the supply current it drives into a tank node held at AC
       ground. The largest is the supply current that reaches X through M3 and its wiring,
       which G_x multiplies. vbp and vbcg were given 2 and 1 pF of MOS bypass beside the Q cell,
       a ratio whose residual ripple cancels most of the X path, and the calibration cell's
       switched-load gate tracks share their slots so both tank nodes see the same couplings.
       The common-mode gain is -27.5 to -38.7 dB and the worst of 30 samples at least 32.9 dB
       at every locked corner, ff_hot and crossing, 36.6 dB at tt (supply bench, commit
       0a0a057). Row 24 replaced the cancellation.
     - supply bench (``rejection_db`` beside ``common_mode_db``, at the code found by its own
       trim search), row ``supply_rejection`` at tt; the crossing runs (design notes, crossings)
   * - 19
     - The planned supply fix was already measured to fail: vbp and vbcasp both bypassed to
       vdd gave 24.5 dB.
     - serious
     - vbcasp was left without bypass, since holding it to vdd raised the X path's share from
       0.60 to 0.72 mA/V (row 24 bypasses it, with X on its own filtered supply). A full bypass
       of vbp and vbcg together is worse than a partial one (-11 dB of common-mode gain), so
       their sizes come from a scan at the ten corners and crossings.
     - the breakdown and scan runs in the design notes (supply path, partial bypass); row
       ``supply_rejection``
   * - 20
     - An RC filter on the analog supply would take the headroom under 150 mV at ss_hot.
     - serious
     - No RC filter on the analog supply. Only the X source and its diode sit behind one
       (row 24), a 10 to 25 mV drop that M9 and M10 were widened for. The least headroom is
       167.3 mV at the corners (CI run of 2b42af1).
     - headroom bench (project row ``headroom``) at every corner and crossing
   * - 21
     - The time budget had been raised past the specification's 30 minutes.
     - moderate
     - CI aims at 30 minutes and stays under 35 on 8 cores.
     - the clean-clone CI runs in the README's run-time table
   * - 22
     - The offset left its 1 % band at ss, 85 C, 1.62 V with passives low (1.04 %, then
       1.11 % after the supply bypass).
     - moderate
     - d was set again to -2.57 %, the middle of the offsets over the locked corners and the
       crossings, and TARGET stayed 143. Every code, corner and crossing then lay within
       0.93 % of d. After row 24 d is -2.65 %, again within 0.93 %.
     - startup bench ``offset_error_pct`` (project row ``offset_error``) at every corner; the
       crossing run
   * - 23
     - Calibration runs stopped with "Timestep too small" at ff, -40 C, 1.98 V with passives
       high, so the centre was not measured there.
     - moderate
     - The stops fell on the corners of the clock's pulse source. The cal bench's clock is now a
       smooth 0.35 ns source through 50 ohm, which sets no breakpoints.
     - cal bench at every corner; the crossing run with 8 mismatch samples at both cold
       crossings, every run completed
   * - 24
     - Supply rejection on the schematic: 24.2 dB (ss_cold); row 18's bypass cancelled drawn
       wiring.
     - serious
     - X's source on a filtered vddx, tail capacitors, floating m1g, vbcasp bypass: at least
       35.9 dB on both netlists (CI, 2b42af1).
     - rows ``supply_rejection_schematic``, ``supply_rejection_corners``
   * - 25
     - Documents implied a lasting tune; the held code follows the supply. Compression, met
       drawn, misses on the schematic (-31.5 dBm).
     - minor
     - Documents say to pulse rst_n after the supply moves and mark compression missed on the
       schematic.
     - compression bench, schematic
