betal supply on the schematic: the supply deck with the schematic copy of the core

.include spice/betal_top.spice
.include build/bench/core_schematic.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0 betal_top_schematic

.include bench/supply_measure.spice
.end
