goalband_frontend whole circuit with the test controller, mission then test-LO I
.include build/xschem/frontend.spice
.include circuit/core.spice
.include circuit/inductor_q10.spice
.include circuit/x_tank.spice
.include $ROOT/circuit/test_ctrl.spice

vdd vdd 0 {vdd}
ibias 0 ibias 100u

* antenna: 2.45 GHz, 2 mV EMF from 50 ohm, through the pad
vsrc src 0 dc 0 sin(0 2m 2.45e9)
rs src rf_in 50
cpad rf_in 0 300f

* LO: 1207 quadrature cycles end before the register update at 495 ns; then
* lo_ip carries the 0.6 V tone and the other pins sit at 1.0 V, as a tester
* would
vlo_mission lo_mission 0 pwl(0 1 495n 1 495.04n 0)
vlo_tone lo_tone 0 pwl(0 0 495n 0 495.04n 1)
.include benches/lo_sources.spice

* test interface: 100 MHz clock rising at 5 ns + k 10 ns, 100 ps edges, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_s rst_n 50
* word 101 0 00 01 (test-LO I), MSB first, launched on the falling edges from 410 ns
* sen falls at 490 ns, and the rising edge at 495 ns takes the word
vsen sen_s 0 pwl(0 0 409.95n 0 410.05n {vdd} 489.95n {vdd} 490.05n 0)
rsen sen_s sen 50
vsdi sdi_s 0 pwl(0 0 409.95n 0 410.05n {vdd} 419.95n {vdd} 420.05n 0 429.95n 0 430.05n {vdd}
+ 439.95n {vdd} 440.05n 0 479.95n 0 480.05n {vdd} 489.95n {vdd} 490.05n 0)
rsdi sdi_s sdi 50

xdut rf_in lo_ip lo_in lo_qp lo_qn ibias clk rst_n sen sdi out_ip out_in out_qp out_qn mon vdd 0 frontend
rli out_ip out_in 10k
cli out_ip out_in 1p
rlq out_qp out_qn 10k
clq out_qp out_qn 1p
rmon mon 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vdd)
+ v(xdut.mission) v(xdut.test_i) v(xdut.test_q) v(xdut.word_error) v(xdut.pd)
* With XSPICE devices in a deck ngspice lowers trtol from 7 to 1, which gave
* 50 % more time points here and many rejected ones. The logic's events set
* their own breakpoints, so the analog step control is put back as in conv.
option xtrtol=7
tran 11.7p 800n 0 11.7p
let supply = @vdd[dc]
let idd = -i(vdd)
meas tran idd_avg avg idd from=200n to=400n
let idd_ma_value = 1e3*idd_avg
wrdata chain.txt v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)
wrdata chain_control.txt v(xdut.mission) v(xdut.test_i) v(xdut.test_q) v(xdut.word_error) v(xdut.pd)
echo "supply $&supply V"
echo "idd_ma = $&idd_ma_value"
.endc
.end
