betal supply: signal gain over supply-to-output gain at centre, at the trimmed code

.include spice/betal_top.spice

xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0 betal_top

vdd vdd 0 dc {vdd} ac 0
biref vdd iref i=10u*(temper+273.15)/300.15
rref vdd iref 10meg

* control pins through 50 ohm, Q code 4, filter mode
vd4 d4s 0 0
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
vq2 q2s 0 {vdd}
rd4 d4s d4 50
rd3 d3s d3 50
rd2 d2s d2 50
rd1 d1s d1 50
rd0 d0s d0 50
rq2 q2s q2 50
rq1 q1 0 50
rq0 q0 0 50
rcal cal_en 0 50
rmute mute 0 50

* 100 ohm differential source, AC coupled
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp cp 50
rsn sn cn 50
ccp cp inp 10n
ccn cn inn 10n
clp outp 0 200f
cln outn 0 200f

.control
op
let supply = v(vdd)
set supply = $&supply

* trim search as in the filter bench, since benches share no results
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

* signal gain and centre
ac lin 241 0.6e9 1.2e9
let signal = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
meas ac signal_gain max signal
let signal_edge = signal_gain / sqrt(2)
meas ac edge_low when signal=signal_edge rise=1
meas ac edge_high when signal=signal_edge fall=1
let centre = sqrt(edge_low * edge_high)
set centre = $&centre
set signal_gain = $&signal_gain

* supply to differential and common-mode output at the centre
alter vsp ac = 0
alter vsn ac = 0
alter vdd ac = 1
ac lin 1 $centre $centre
let leak = mag(v(outp) - v(outn))
let common = mag(v(outp) + v(outn)) / 2
let rejection_db = 20 * log10($signal_gain / leak)
let common_mode_db = 20 * log10(common)
echo "rejection_db = $&rejection_db"
echo "common_mode_db = $&common_mode_db"
.endc
.end
