betal noise: noise figure at the trimmed centre from .noise, with the X-node gain and the largest contributors

.include spice/betal_top.spice

xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0 betal_top

vdd vdd 0 {vdd}
biref vdd iref i=10u*(temper+273.15)/300.15
rref vdd iref 10meg
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1meg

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

* one floating source between the two 50 ohm arms, so .noise sees the whole 100 ohm
vsrc sp sn dc 0 ac 1
rfloat sn 0 1g
rsp sp cp 50
rsn sn cn 50
ccp cp inp 10n
ccn cn inn 10n
clp outp 0 200f
cln outn 0 200f

* test currents into X of one gyrator and into its tank node, off except for the G_x runs
ixnode 0 xdut.xcore.xgyrp.x dc 0 ac 0
itank 0 outp dc 0 ac 0

.control
op
let kelvin = v(kelvin)
set kelvin = $&kelvin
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

* centre and peak transfer at the trim
ac lin 241 0.6e9 1.2e9
let transfer = mag(v(outp) - v(outn))
meas ac peak max transfer
let edge = peak / sqrt(2)
meas ac f_low when transfer=edge rise=1
meas ac f_high when transfer=edge fall=1
let centre = sqrt(f_low * f_high)
set centre = $&centre
set peak = $&peak

* G_x: output for a current into X over the output for the same current into the tank node
alter @vsrc[acmag] = 0
alter @ixnode[acmag] = 1
ac lin 1 $centre $centre
let from_x = mag(v(outp) - v(outn))
set from_x = $&from_x
alter @ixnode[acmag] = 0
alter @itank[acmag] = 1
ac lin 1 $centre $centre
let from_tank = mag(v(outp) - v(outn))
let g_x = $from_x / from_tank
echo "g_x = $&g_x"
alter @itank[acmag] = 0
alter @vsrc[acmag] = 1

* NF against the 100 ohm source's own thermal noise at the run temperature
noise v(outp, outn) vsrc lin 1 $centre $centre 1
let source_density = 4 * 1.380649e-23 * $kelvin * 100 * $peak^2
let nf_db = 10 * log10(onoise_spectrum^2 / source_density)
echo "nf_db = $&nf_db"

* every device's density at the centre, ranked by the post script
print all > noise_density.txt
.endc
.end
