betal measurement fixture, differential parallel RLC tank fed through a series resistor

.param gtank=1m

vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp inp 25
rsn srcn inn 25

* series feed, 4 kohm differential
r1p inp outp 2k
r1n inn outn 2k

* tank, f0 = 951.1 MHz, sqrt(L/C) = 83.67 ohm
ltank outp outn 14n
ctank outp outn 2p
rtank outp outn {1/gtank}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the tank conductance falls by 0.1 mS a code, like the Q cell
ac lin 401 500meg 1.5g
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let iin = -i(vsp)
wrdata ac_q0.txt vin vout iin

alterparam gtank=0.6m
reset
ac lin 401 500meg 1.5g
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let iin = -i(vsp)
wrdata ac_q4.txt vin vout iin

alterparam gtank=0.3m
reset
ac lin 401 500meg 1.5g
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let iin = -i(vsp)
wrdata ac_q7.txt vin vout iin
.endc

.end
