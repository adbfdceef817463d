betal step: input step at the highest filter-mode Q code, DAC codes 0, 16 and 31

.include spice/betal_top.spice

xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0 betal_top

vdd vdd 0 {vdd}
biref vdd iref i=10u*(temper+273.15)/300.15
rref vdd iref 10meg

* Q code 7, filter mode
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
rq1 vdd q1 50
rq0 vdd q0 50
rcal cal_en 0 50
rmute mute 0 50

* 10 mV differential step at 20 ns from the 100 ohm source
vsp sp 0 pwl(0 0 20n 0 20.05n 5m)
vsn sn 0 pwl(0 0 20n 0 20.05n -5m)
rsp sp cp 50
rsn sn cn 50
ccp cp inp 10n
ccn cn inn 10n
clp outp 0 200f
cln outn 0 200f

.control
save outp outn vdd
op
let supply = v(vdd)
set supply = $&supply
foreach code 0 16 31
  let trial = $code
  alter vd4 dc = $supply * floor(trial / 16)
  alter vd3 dc = $supply * (floor(trial / 8) - 2 * floor(trial / 16))
  alter vd2 dc = $supply * (floor(trial / 4) - 2 * floor(trial / 8))
  alter vd1 dc = $supply * (floor(trial / 2) - 2 * floor(trial / 4))
  alter vd0 dc = $supply * (trial - 2 * floor(trial / 2))
  tran 10p 85n 0 20p
  let ring = v(outp) - v(outn)
  meas tran ring_offset avg ring from=10n to=19n
  let ring_ac = abs(ring - ring_offset)
  meas tran early max ring_ac from=25n to=45n
  meas tran late max ring_ac from=60n to=80n
  let decay_ratio = late / early
  echo "decay_ratio = $&decay_ratio"
end
.endc
.end
