* betal supply: sources, pins, load and measurement shared by the drawn and schematic decks

vdd vdd 0 dc {vdd} ac 0
biref vdd iref i=10u*(temper+273.15)/300.15
rref vdd iref 10meg

* Control pins from kit buffers on the shared supply, as the logic drives them, so a high pin
* carries the supply ripple. Q code 4, filter mode.
vd4 l_d4 0 0
vd3 l_d3 0 0
vd2 l_d2 0 0
vd1 l_d1 0 0
vd0 l_d0 0 0
vq2 l_q2 0 {vdd}
xbd4 l_d4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd3 l_d3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd2 l_d2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd1 l_d1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd0 l_d0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbq2 l_q2 0 0 vdd vdd q2 sky130_fd_sc_hd__buf_2
xbq1 0 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_2
xbq0 0 0 0 vdd vdd q0 sky130_fd_sc_hd__buf_2
xbcal 0 0 0 vdd vdd cal_en sky130_fd_sc_hd__buf_2
xbmute 0 0 0 vdd vdd mute sky130_fd_sc_hd__buf_2

* 100 ohm differential source, AC coupled, and the mixer load
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp cp 50
rsn sn cn 50
ccp cp inp 10n
ccn cn inn 10n
clp outp 0 200f
cln outn 0 200f

.control
let supply = @vdd[dc]
set supply = $&supply

* Trim search as in the filter bench, since benches share no results. The search always tries
* the code it keeps and the one above it, so their centres are kept to pick the nearer one
* without another analysis.
set code = 0
set centre_kept = 0
set centre_above = 0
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
  let trial_centre = sqrt(f_low * f_high)
  if trial_centre <= 915e6
    set code = $trial
    set centre_kept = $&trial_centre
  else
    set centre_above = $&trial_centre
  end
end

* code 0 is never tried, and code 31 has no code above it
set best = $code
if $code = 0
  alter vd4 dc = 0
  alter vd3 dc = 0
  alter vd2 dc = 0
  alter vd1 dc = 0
  alter vd0 dc = 0
  ac lin 121 0.4e9 1.6e9
  let gain = mag(v(outp) - v(outn))
  meas ac gain_max max gain
  let gain_edge = gain_max / sqrt(2)
  meas ac f_low when gain=gain_edge rise=1
  meas ac f_high when gain=gain_edge fall=1
  let trial_centre = sqrt(f_low * f_high)
  set centre_kept = $&trial_centre
end
if $code < 31
  if abs($centre_above - 915e6) < abs($centre_kept - 915e6)
    let best = $code + 1
    set best = $&best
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
