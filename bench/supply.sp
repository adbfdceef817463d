betal supply: signal gain over supply-to-output gain at centre, drawn core at its trimmed code

.include spice/betal_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0 betal_top

.include bench/supply_measure.spice
.end
