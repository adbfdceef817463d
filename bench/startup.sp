betal startup: calibration oscillation at DAC codes 0, 16 and 31

.include spice/betal_top.spice
.include build/bench/source_noise.spice

xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0 betal_top

vdd vdd 0 {vdd}
biref vdd iref i=10u*(temper+273.15)/300.15
rref vdd iref 10meg

* pins: Q code 4, calibration cell enabled at 10 ns, input pair muted 130 ns later (the logic mutes
* 120 ns after enable), so the oscillation is measured muted, as it is counted
vd4 d4s 0 0
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
rd4 d4s d4 50
rd3 d3s d3 50
rd2 d2s d2 50
rd1 d1s d1 50
rd0 d0s d0 50
rq2 vdd q2 50
rq1 q1 0 50
rq0 q0 0 50
vmute mutes 0 pwl(0 0 140n 0 140.1n {vdd})
rmute mutes mute 50
vcal cals 0 pwl(0 0 10n 0 10.1n {vdd})
rcal cals cal_en 50

* 100 ohm source with its own noise
xnp 0 np source_noise_p
xnn 0 nn source_noise_n
vacp np np_ac dc 0 ac 0.5
vacn nn nn_ac dc 0 ac -0.5
rsp np_ac cp 50
rsn nn_ac cn 50
ccp cp inp 10n
ccn cn inn 10n
clp outp 0 200f
cln outn 0 200f

* d, the same design offset that sets TARGET in betal_cal
.include build/bench/offset_design.spice
voffset offset_design 0 {offset_design_pct}

.control
save outp outn div_clk xdut.xcore.xgyrp.x vdd offset_design
op
let supply = v(vdd)
set supply = $&supply
let design = v(offset_design)
set design = $&design
set offset_error = 0
foreach tag 0 16 31
  let code = $tag
  alter vd4 dc = $supply * floor(code / 16)
  alter vd3 dc = $supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vd2 dc = $supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vd1 dc = $supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vd0 dc = $supply * (code - 2 * floor(code / 2))
  tran 20p 350n

  let ring = v(outp) - v(outn)
  meas tran ring_max max ring from=300n to=350n
  meas tran ring_min min ring from=300n to=350n
  meas tran x_max max v(xdut.xcore.xgyrp.x) from=300n to=350n
  meas tran x_min min v(xdut.xcore.xgyrp.x) from=300n to=350n
  let ring_amp = (ring_max - ring_min) / 2
  let tank_amp_mv = ring_amp / 2 * 1e3
  let x_amp_mv = (x_max - x_min) / 2 * 1e3
  let ring_mid = (ring_max + ring_min) / 2
  let ring_ac = ring - ring_mid
  let threshold = ring_amp / 2
  meas tran t_up when ring_ac=threshold rise=1 from=10n
  let startup_ns = (t_up - 10.05n) * 1e9
  meas tran t_osc0 when ring_ac=0 rise=1 from=250n
  meas tran t_osc1 when ring_ac=0 rise=41 from=250n
  let osc_mhz = 40 / (t_osc1 - t_osc0) / 1e6
  let half = $supply / 2
  meas tran t_div0 when v(div_clk)=$&half rise=1 from=250n
  meas tran t_div1 when v(div_clk)=$&half rise=11 from=250n
  let div_ratio = (10 / (t_div1 - t_div0)) / (osc_mhz * 1e6)
  set startup_ns = $&startup_ns
  set tank_amp_mv = $&tank_amp_mv
  set x_amp_mv = $&x_amp_mv
  set osc_mhz = $&osc_mhz
  set div_ratio = $&div_ratio


  ac lin 241 0.4e9 1.6e9
  let gain = mag(v(outp) - v(outn))
  meas ac gain_max max gain
  let gain_edge = gain_max / sqrt(2)
  meas ac f_low when gain=gain_edge rise=1
  meas ac f_high when gain=gain_edge fall=1
  let filter_mhz = sqrt(f_low * f_high) / 1e6
  let offset_pct = ($osc_mhz / filter_mhz - 1) * 100

  echo "startup_ns = $startup_ns"
  echo "tank_amp_mv_code$tag = $tank_amp_mv"
  echo "x_amp_mv_code$tag = $x_amp_mv"
  echo "osc_mhz_code$tag = $osc_mhz"
  echo "filter_mhz_code$tag = $&filter_mhz"
  echo "offset_pct_code$tag = $&offset_pct"
  echo "div_ratio_code$tag = $div_ratio"

  let offset_distance = abs(offset_pct - $design)
  if offset_distance gt $offset_error
    set offset_error = $&offset_distance
  end
end
echo "offset_error_pct = $offset_error"
.endc
.end
