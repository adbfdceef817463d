betal headroom: trim to 915 MHz by AC, then the least Vds - Vdsat in filter mode and in calibration

.include spice/betal_top.spice
.include build/bench/core_schematic.spice

* The drawn core finds the trim code and the schematic core, whose devices keep their names,
* is probed at that code. Extraction adds capacitance only, so both sit at the same bias.
xtrim inpt innt outpt outnt ireft d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clkt vdd 0 betal_top
xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0 betal_top_schematic

vdd vdd 0 {vdd}
biref vdd iref i=10u*(temper+273.15)/300.15
rref vdd iref 10meg
bireft vdd ireft i=10u*(temper+273.15)/300.15
rreft vdd ireft 10meg

* control pins through 50 ohm, filter mode
vd4 d4s 0 0
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
vq2 q2s 0 {vdd}
vq1 q1s 0 0
vq0 q0s 0 0
rd4 d4s d4 50
rd3 d3s d3 50
rd2 d2s d2 50
rd1 d1s d1 50
rd0 d0s d0 50
rq2 q2s q2 50
rq1 q1s q1 50
rq0 q0s q0 50
vcal cal_ens 0 0
vmute mutes 0 0
rcal cal_ens cal_en 50
rmute mutes mute 50

* 100 ohm differential source, AC coupled; vip and vin carry the port current
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp cp 50
rsn sn cn 50
ccp cp ip 10n
ccn cn in 10n
vip ip inp 0
vin in inn 0

* the same source and load on the drawn core
vspt spt 0 dc 0 ac 0.5
vsnt snt 0 dc 0 ac -0.5
rspt spt cpt 50
rsnt snt cnt 50
ccpt cpt inpt 10n
ccnt cnt innt 10n

* mixer load
clp outp 0 200f
cln outn 0 200f
clpt outpt 0 200f
clnt outnt 0 200f

* starts the calibration oscillation in the headroom run, idle until then
ikick outn outp pulse(0 0 1n 20p 20p 100p 1)

.control
op
let supply = v(vdd)
set supply = $&supply

* trim search, MSB first, on the AC centre
set code = 0
foreach bit 16 8 4 2 1
  let trial = $code + $bit
  alter vd4 dc = $supply * floor(trial / 16)
  alter vd3 dc = $supply * (floor(trial / 8) - 2 * floor(trial / 16))
  alter vd2 dc = $supply * (floor(trial / 4) - 2 * floor(trial / 8))
  alter vd1 dc = $supply * (floor(trial / 2) - 2 * floor(trial / 4))
  alter vd0 dc = $supply * (trial - 2 * floor(trial / 2))
  set trial = $&trial
  ac lin 121 0.4e9 1.6e9
  let gain = mag(v(outpt) - v(outnt))
  meas ac gain_max max gain
  let gain_edge = gain_max / sqrt(2)
  meas ac f_low when gain=gain_edge rise=1
  meas ac f_high when gain=gain_edge fall=1
  if sqrt(f_low * f_high) <= 915e6
    set code = $trial
  end
end

* the code kept and the next one up, whichever lies nearer
set best = $code
set best_error = 1e12
foreach step 0 1
  let trial = $code + $step
  if trial <= 31
    alter vd4 dc = $supply * floor(trial / 16)
    alter vd3 dc = $supply * (floor(trial / 8) - 2 * floor(trial / 16))
    alter vd2 dc = $supply * (floor(trial / 4) - 2 * floor(trial / 8))
    alter vd1 dc = $supply * (floor(trial / 2) - 2 * floor(trial / 4))
    alter vd0 dc = $supply * (trial - 2 * floor(trial / 2))
    set trial = $&trial
    ac lin 121 0.4e9 1.6e9
    let gain = mag(v(outpt) - v(outnt))
    meas ac gain_max max gain
    let gain_edge = gain_max / sqrt(2)
    meas ac f_low when gain=gain_edge rise=1
    meas ac f_high when gain=gain_edge fall=1
    let trial_error = abs(sqrt(f_low * f_high) - 915e6)
    if trial_error < $best_error
      set best = $trial
      set best_error = $&trial_error
    end
  end
end
let best = $best
alter vd4 dc = $supply * floor(best / 16)
alter vd3 dc = $supply * (floor(best / 8) - 2 * floor(best / 16))
alter vd2 dc = $supply * (floor(best / 4) - 2 * floor(best / 8))
alter vd1 dc = $supply * (floor(best / 2) - 2 * floor(best / 4))
alter vd0 dc = $supply * (best - 2 * floor(best / 2))
echo "trim_code = $best"

* headroom: least Vds - Vdsat over every saturated device of the signal path, from two
* transients at Q code 4, one in filter mode and one as during calibration
alter vq2 dc = $supply
alter vq1 dc = 0
alter vq0 dc = 0

* devices on in both modes
set common_n = ( xcore_schematic.xgyrp.xm1 xcore_schematic.xgyrp.xm2 xcore_schematic.xgyrp.xm10 xcore_schematic.xgyrn.xm1 xcore_schematic.xgyrn.xm2 )
set common_n = ( $common_n xcore_schematic.xgyrn.xm10 xcore_schematic.xdac.xm1_0_ )
set common_n = ( $common_n xcore_schematic.xcalcell.xap xcore_schematic.xcalcell.xan xcore_schematic.xcalcell.xacp xcore_schematic.xcalcell.xacn )
set common_p = ( xcore_schematic.xgyrp.xm3 xcore_schematic.xgyrp.xm4 xcore_schematic.xgyrp.xm5 xcore_schematic.xgyrp.xm6 )
set common_p = ( $common_p xcore_schematic.xgyrn.xm3 xcore_schematic.xgyrn.xm4 xcore_schematic.xgyrn.xm5 xcore_schematic.xgyrn.xm6 )
set common_p = ( $common_p xcore_schematic.xgyrp.xm7 xcore_schematic.xgyrp.xm8 xcore_schematic.xgyrn.xm7 xcore_schematic.xgyrn.xm8 )
set common_p = ( $common_p xcore_schematic.xqcell.xmt xcore_schematic.xqcell.xmx xcore_schematic.xqcell.xmy )
set common_p = ( $common_p xcore_schematic.xqcell.xmt2 xcore_schematic.xqcell.xmx2 xcore_schematic.xqcell.xmy2 )
set common_p = ( $common_p xcore_schematic.xqcell.xmu0 xcore_schematic.xqcell.xmv0 xcore_schematic.xqcell.xmw0 )
set common_p = ( $common_p xcore_schematic.xqcell.xmu1 xcore_schematic.xqcell.xmv1 xcore_schematic.xqcell.xmw1 )
set common_p = ( $common_p xcore_schematic.xdac.xm7 xcore_schematic.xdac.xm8 xgm.xm1 xbias.xm6 )

* DAC units that the trim code turns on
foreach bit 0 1 2 3 4
  let weight = 2 ^ $bit
  if floor($best / weight) - 2 * floor($best / weight / 2) > 0.5
    let unit = $bit + 2
    set unit = $&unit
    set common_n = ( $common_n xcore_schematic.xdac.xm{$unit}_0_ )
  end
end

* mode 0: filter, input pair and calibration dummy on
* mode 1: calibration, muted input on its dummy pair, calibration pair and sense on
set filter_p = ( xgm.xm4 xgm.xm5 xcore_schematic.xcalcell.xmt xcore_schematic.xcalcell.xmv xcore_schematic.xcalcell.xmw )
set cal_p = ( xgm.xm6 xgm.xm7 xcore_schematic.xcalcell.xmt xcore_schematic.xcalcell.xmx xcore_schematic.xcalcell.xmy )
set cal_p = ( $cal_p xsense.xmt xsense.xmip xsense.xmin )
foreach dev $common_n
  save @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach dev $common_p $filter_p $cal_p
  save @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
end
save outp outn

foreach mode 0 1
  if $mode = 0
    set mode_p = ( $filter_p )
    tran 10p 10n
    set window = ( 5n )
  else
    set mode_p = ( $cal_p )
    alter vcal dc = $supply
    alter vmute dc = $supply
    alter @ikick[pulse] = [ 0 200u 1n 20p 20p 100p 1 ]
    tran 10p 200n
    set window = ( 150n )
    let early = time lt $window[1]
    let ring = v(outp) - v(outn)
    let swing_mv = (vecmax(ring - 10 * early) - vecmin(ring + 10 * early)) / 4 * 1e3
    set swing_mv = $&swing_mv
  end
  let early = time lt $window[1]

  * least margin after the window opens, each device at its own worst instant
  let least = 10
  set tightest = none
  foreach dev $common_n
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    let margin_min = vecmin(margin + 10 * early)
    if margin_min lt least
      let least = margin_min
      set tightest = $dev
    end
  end
  foreach dev $common_p $mode_p
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    let margin_min = vecmin(margin + 10 * early)
    if margin_min lt least
      let least = margin_min
      set tightest = $dev
    end
  end
  let least_mv = least * 1e3
  set least_mv_$mode = $&least_mv
  set tightest_$mode = $tightest
end

let headroom_mv = min($least_mv_0, $least_mv_1)
echo "headroom_mv = $&headroom_mv"
echo "headroom_filter_mv = $least_mv_0"
echo "headroom_cal_mv = $least_mv_1"
echo "note: least headroom in filter mode in $tightest_0, in calibration in $tightest_1"
echo "note: calibration tank swing $swing_mv mV a side over the window"
.endc
.end
