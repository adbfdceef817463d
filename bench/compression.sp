betal compression: input 1 dB compression at the trimmed centre, Q code 4

.include spice/betal_top.spice

xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0 betal_top

vdd vdd 0 {vdd}
biref vdd iref i=10u*(temper+273.15)/300.15
rref vdd iref 10meg

* control pins through 50 ohm, Q code 4, filter mode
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
rcal cal_en 0 50
rmute mute 0 50

* 100 ohm differential source, AC coupled
vsp sp 0 dc 0 ac 0.5 sin(0 1m 915meg)
vsn sn 0 dc 0 ac -0.5 sin(0 -1m 915meg)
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

* centre at the trim
ac lin 241 0.6e9 1.2e9
let transfer = mag(v(outp) - v(outn))
meas ac peak max transfer
let edge = peak / sqrt(2)
meas ac f_low when transfer=edge rise=1
meas ac f_high when transfer=edge fall=1
let centre = sqrt(f_low * f_high)
set centre = $&centre

* available power into 100 ohm: P = A^2 / (8 R) for a differential EMF of peak A
set small_gain = 0
set last_gain = 0
set last_power = 0
set found = 0
foreach power -45 -40 -35 -32 -29 -26 -23 -20 -17 -14 -11
  let amplitude = sqrt(8 * 100 * 1e-3 * 10^($power / 10)) / 2
  set amplitude = $&amplitude
  alter @vsp[sin] = [ 0 $amplitude $centre ]
  alter @vsn[sin] = [ 0 -$amplitude $centre ]
  tran 10p 40n 0 10p
  let output = v(outp) - v(outn)
  let input = v(inp) - v(inn)
  meas tran out_max max output from=30n to=40n
  meas tran out_min min output from=30n to=40n
  meas tran in_max max input from=30n to=40n
  meas tran in_min min input from=30n to=40n
  let gain_db = 20 * log10((out_max - out_min) / (in_max - in_min))
  if $small_gain = 0
    set small_gain = $&gain_db
  end
  let drop = $small_gain - gain_db
  if drop >= 1
    if $found = 0
      let p1db = $last_power + ($power - $last_power) * (1 - ($small_gain - $last_gain)) / (drop - ($small_gain - $last_gain))
      set p1db_dbm = $&p1db
      set found = 1
    end
  end
  set last_gain = $&gain_db
  set last_power = $power
end
* a gain that never drops 1 dB is reported at the highest power tried, a lower bound
if $found = 0
  echo "note: gain dropped less than 1 dB up to -11 dBm"
  set p1db_dbm = -11
end
echo "p1db_dbm = $p1db_dbm"
.endc
.end
