betal noise: noise figure at centre from .noise, DAC code 15, Q code 4

.include spice/betal_top.spice
.include spice/betal_core.spice

xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0 betal_top

vdd vdd 0 {vdd}
biref vdd iref i=10u*(temper+273.15)/300.15
rref vdd iref 10meg
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1meg

* DAC code 15 (the tt trim), Q code 4, filter mode
rd4 d4 0 50
rd3 vdd d3 50
rd2 vdd d2 50
rd1 vdd d1 50
rd0 vdd d0 50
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

.control
op
let kelvin = v(kelvin)
set kelvin = $&kelvin
ac lin 241 0.6e9 1.2e9
let transfer = mag(v(outp) - v(outn))
meas ac peak max transfer
let edge = peak / sqrt(2)
meas ac f_low when transfer=edge rise=1
meas ac f_high when transfer=edge fall=1
let centre = sqrt(f_low * f_high)
set centre = $&centre
set peak = $&peak

* NF against the 100 ohm source's own thermal noise at the run temperature
noise v(outp, outn) vsrc lin 1 $centre $centre
setplot noise1
let source_density = 4 * 1.380649e-23 * $kelvin * 100 * $peak^2
let nf_db = 10 * log10(onoise_spectrum^2 / source_density)
echo "nf_db = $&nf_db"
.endc
.end
