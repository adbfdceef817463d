betal filter: trim to 915 MHz by AC, then gain, bandwidth and S11 at Q codes 0, 4 and 7

.include spice/betal_top.spice

xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0 betal_top

vdd vdd 0 {vdd}
biref vdd iref i=10u*(temper+273.15)/300.15
rref vdd iref 10meg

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

* mixer load
clp outp 0 200f
cln outn 0 200f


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
  let gain = mag(v(outp) - v(outn))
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
    let gain = mag(v(outp) - v(outn))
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

* sweeps for the post script at Q codes 0, 4 and 7
set wr_singlescale
set wr_vecnames
foreach qcode 0 4 7
  let qc = $qcode
  alter vq2 dc = $supply * floor(qc / 4)
  alter vq1 dc = $supply * (floor(qc / 2) - 2 * floor(qc / 4))
  alter vq0 dc = $supply * (qc - 2 * floor(qc / 2))
  ac lin 481 0.5e9 1.5e9
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  let iin = i(vip)
  wrdata ac_q{$qcode}.txt vin vout iin
end
.endc
.end
