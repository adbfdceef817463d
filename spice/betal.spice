* betal with its calibration logic: analog IP, betal_cal in d_cosim, kit buffers between them
* The deck defines the models betal_logic (d_cosim), betal_adc and betal_dac, so that it can
* point d_cosim at the library in its own build folder.

.subckt betal inp inn outp outn iref clk rst_n q_code2 q_code1 q_code0 done cal_fail vdd vss

xtop inp inn outp outn iref dac4 dac3 dac2 dac1 dac0 q2 q1 q0 cal_en mute div_clk vdd vss
+ betal_top

* pins into the logic
xbclk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_2
xbrst rst_n vss vss vdd vdd rst_buf sky130_fd_sc_hd__buf_2
xbdiv div_clk vss vss vdd vdd div_buf sky130_fd_sc_hd__buf_2
aadc [clk_buf rst_buf div_buf q_code2 q_code1 q_code0]
+ [d_clk d_rst d_div d_qcode2 d_qcode1 d_qcode0] betal_adc

acal [d_clk d_rst d_div d_qcode2 d_qcode1 d_qcode0]
+ [d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_q2 d_q1 d_q0 d_cal_en d_mute d_done d_cal_fail]
+ betal_logic

* logic outputs through kit buffers on the shared supply
adac [d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_q2 d_q1 d_q0 d_cal_en d_mute d_done d_cal_fail]
+ [l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 l_q2 l_q1 l_q0 l_cal_en l_mute l_done l_cal_fail]
+ betal_dac
xbd4 l_dac4 vss vss vdd vdd dac4 sky130_fd_sc_hd__buf_2
xbd3 l_dac3 vss vss vdd vdd dac3 sky130_fd_sc_hd__buf_2
xbd2 l_dac2 vss vss vdd vdd dac2 sky130_fd_sc_hd__buf_2
xbd1 l_dac1 vss vss vdd vdd dac1 sky130_fd_sc_hd__buf_2
xbd0 l_dac0 vss vss vdd vdd dac0 sky130_fd_sc_hd__buf_2
xbq2 l_q2 vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
xbq1 l_q1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2
xbq0 l_q0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2
xbcal l_cal_en vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2
xbmute l_mute vss vss vdd vdd mute sky130_fd_sc_hd__buf_2
xbdone l_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbfail l_cal_fail vss vss vdd vdd cal_fail sky130_fd_sc_hd__buf_2

.ends
