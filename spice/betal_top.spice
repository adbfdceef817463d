* betal analog IP: input transconductor, core, bias, sense and divide-by-4

.subckt betal_top inp inn outp outn iref dac4 dac3 dac2 dac1 dac0 q2 q1 q0 cal_en mute
+ div_clk vdd vss

xgm inp inn outp outn vcm vbp mute vdd vss gm
xcore outp outn dac4 dac3 dac2 dac1 dac0 q2 q1 q0 cal_en iref vbcasp vbcg vbp vdd vss
+ betal_core
xbias iref isense vbcasp vbcg vcm vdd vss bias

* calibration clock path
xsense outp outn cal_en isense tank_clk vdd vss sense
xdiv0 tank_clk half_clk vdd vss div2
xdiv1 half_clk div_clk vdd vss div2

.ends
