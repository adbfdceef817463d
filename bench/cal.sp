betal cal: reset, calibrate, then ring the filter with an input step

.include spice/betal.spice
.include spice/betal_top.spice
.include build/bench/source_noise.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU factors this circuit in less time than Sparse 1.3, on the same time points
.option klu

.model betal_logic d_cosim(simulation="$ROOT/build/cosim/betal_cosim.so" delay=10p)
.model betal_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model betal_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

xdut inp inn outp outn iref clk rst_n qc2 qc1 qc0 done cal_fail vdd 0 betal

* supply and PTAT reference; iref_scale=0 shows the sequence ending with no reference at all
.param iref_scale=1
vdd vdd 0 {vdd}
biref vdd iref i={iref_scale}*10u*(temper+273.15)/300.15
rref vdd iref 10meg

* 50 MHz clock and reset through 50 ohm. The clock is a smooth source with 0.35 ns edges, first
* rising at 10 ns, because ngspice stopped with "Timestep too small" at the corners of a pulse
* source in some runs at ff_cold; a smooth source sets no breakpoints.
bclk clk_src 0 v={vdd}/2*(1+tanh(20*sin(2*pi*50e6*(time-10n))))
rclk clk_src clk 50
vrst rst_src 0 pulse(0 {vdd} 100n 100p 100p 1 2)
rrst rst_src rst_n 50

* nominal Q code 4
rqc2 vdd qc2 50
rqc1 qc1 0 50
rqc0 qc0 0 50

* 100 ohm source with its own noise, AC coupled, and a 20 mV step after calibration. With
* carrier=1 a -30 dBm carrier at 910 MHz (28.3 mV differential EMF) is received from reset and
* faded out from 2.3 to 2.45 us. An abrupt stop would leave the 10 nF couplings charged, and
* their 1 us recovery would move the zero crossings of the ring.
.param carrier=0
vstp sp 0 pwl(0 0 2.6u 0 2.60005u 10m)
vstn sn 0 pwl(0 0 2.6u 0 2.60005u -10m)
bcarp spc sp v={carrier} * 14.14m * sin(2 * pi * 910e6 * time) * max(0, min(1, (2.45u - time) / 150n))
bcarn snc sn v={-carrier} * 14.14m * sin(2 * pi * 910e6 * time) * max(0, min(1, (2.45u - time) / 150n))
xnp spc np source_noise_p
xnn snc nn source_noise_n
rsp np cp 50
rsn nn cn 50
ccp cp inp 10n
ccn cn inn 10n

* mixer load
clp outp 0 200f
cln outn 0 200f

.control
save done cal_fail outp outn vdd vdd#branch xdut.div_clk xdut.dac4 xdut.dac3 xdut.dac2 xdut.dac1 xdut.dac0
save xdut.cal_en xdut.mute

* The logic's A devices would make ngspice cut trtol from 7 to 1 for the whole circuit. We keep
* the default of the startup bench, which gives d.
set xtrtol=7
tran 20p 2.65u
let supply = v(vdd)[0]
let half = supply / 2

meas tran t_done when v(done)=$&half rise=1
let cal_time_us = (t_done - 100.05n) * 1e6
meas tran supply_ma avg vdd#branch from=2.45u to=2.59u
let filter_power_mw = -supply_ma * supply * 1e3

* Five periods of the ring, so that the centre is still read where Q is as low as 7. A failed
* meas keeps its old value, so the ring is only measured from fresh vectors.
let ring = v(outp) - v(outn)
meas tran ring_offset avg ring from=2.45u to=2.59u
let ring_ac = ring - ring_offset
let t_first = -1
let t_last = -1
meas tran t_first when ring_ac=0 rise=1 from=2.601u
meas tran t_last when ring_ac=0 rise=6 from=2.601u

meas tran v_code4 find v(xdut.dac4) at=2.5u
meas tran v_code3 find v(xdut.dac3) at=2.5u
meas tran v_code2 find v(xdut.dac2) at=2.5u
meas tran v_code1 find v(xdut.dac1) at=2.5u
meas tran v_code0 find v(xdut.dac0) at=2.5u
let dac_code = 16*(v_code4 gt half) + 8*(v_code3 gt half) + 4*(v_code2 gt half) + 2*(v_code1 gt half) + (v_code0 gt half)
meas tran v_fail find v(cal_fail) at=2.5u
let cal_fail_flag = v_fail gt half

echo "cal_time_us = $&cal_time_us"
echo "filter_power_mw = $&filter_power_mw"
if t_first gt 0
  if t_last gt t_first
    let centre_mhz = 5 / (t_last - t_first) / 1e6
    let centre_error_pct = abs(centre_mhz - 915) / 915 * 100
    echo "centre_mhz = $&centre_mhz"
    echo "centre_error_pct = $&centre_error_pct"
  end
end
echo "dac_code = $&dac_code"

* div_clk for the period spread inside each window (post script)
set wr_singlescale
set wr_vecnames
let div = v(xdut.div_clk)
wrdata div_clk.txt div

* the calibration run for the datasheet plot
let dac4 = v(xdut.dac4)
let dac3 = v(xdut.dac3)
let dac2 = v(xdut.dac2)
let dac1 = v(xdut.dac1)
let dac0 = v(xdut.dac0)
let cal_en = v(xdut.cal_en)
let mute = v(xdut.mute)
let done_pin = v(done)
wrdata cal_run.txt dac4 dac3 dac2 dac1 dac0 cal_en mute done_pin ring
echo "cal_fail = $&cal_fail_flag"
.endc
.end
