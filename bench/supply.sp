betal supply: signal gain over supply-to-output gain at centre

.include spice/betal_top.spice

xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0 betal_top

vdd vdd 0 dc {vdd} ac 0
biref vdd iref i=10u*(temper+273.15)/300.15
rref vdd iref 10meg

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
ac lin 241 0.6e9 1.2e9
let signal = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
meas ac signal_gain max signal
let signal_edge = signal_gain / sqrt(2)
meas ac f_low when signal=signal_edge rise=1
meas ac f_high when signal=signal_edge fall=1
let centre = sqrt(f_low * f_high)
set centre = $&centre
set signal_gain = $&signal_gain

alter vsp ac = 0
alter vsn ac = 0
alter vdd ac = 1
ac lin 241 0.6e9 1.2e9
let leak = mag(v(outp) - v(outn))
meas ac supply_gain find leak at=$centre
let rejection_db = 20 * log10($signal_gain / supply_gain)
echo "rejection_db = $&rejection_db"
.endc
.end
