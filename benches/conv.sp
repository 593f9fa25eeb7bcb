goalband_frontend conversion gain in mission, test-LO I and test-LO Q
.include circuit/core.spice
.include circuit/inductor_q10.spice
.include circuit/x_tank.spice

vdd vdd 0 {vdd}
ibias 0 ibias 100u

* antenna: 2.45 GHz, 2 mV EMF from 50 ohm, through the pad
vsrc src 0 dc 0 sin(0 2m 2.45e9)
rs src rf_in 50
cpad rf_in 0 300f
xls rf_in 0 inductor_q10 ind=8.3n

* LO, 2.44 GHz through 50 ohm: a pulse part for mission and a sine part for test
* Q lags I by a quarter period, 40 ps edges
vmip mip 0 pulse(0.6 1.4 0 40p 40p 164.918p 409.836p)
vtip tip mip sin(0 0 2.44e9)
vmin min 0 pulse(0.6 1.4 204.918p 40p 40p 164.918p 409.836p)
vmqp mqp 0 pulse(0.6 1.4 102.459p 40p 40p 164.918p 409.836p)
vmqn mqn 0 pulse(0.6 1.4 307.377p 40p 40p 164.918p 409.836p)
rlip tip lo_ip 50
rlin min lo_in 50
rlqp mqp lo_qp 50
rlqn mqn lo_qn 50

* static control levels
vmission mission_s 0 dc {vdd}
vtest_i test_i_s 0 dc 0
vtest_q test_q_s 0 dc 0
rmission mission_s mission 1k
rtest_i test_i_s test_i 1k
rtest_q test_q_s test_q 1k
rpd pd 0 1k

xcore rf_in x vg_lna vg_p g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd 0 core
xtank x 0 x_tank
xlomux lo_ip lo_in lo_qp lo_qn g_ip g_in g_qp g_qn mission test_i test_q pd vdd 0 lo_mux
xbias ibias vg_lna vg_p vtail x mon 0 0 0 pd vdd 0 bias
xbbi if_ip if_in out_ip out_in vtail vdd 0 bb_amp
xbbq if_qp if_qn out_qp out_qn vtail vdd 0 bb_amp
rli out_ip out_in 10k
cli out_ip out_in 1p
rlq out_qp out_qn 10k
clq out_qp out_qn 1p

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
save v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)

* 35 points per RF cycle, checked once against 70
tran 11.7p 130n 0 11.7p
wrdata conv_mission.txt v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)

* test-LO I: one 0.6 V tone on lo_ip, the other pins held at 1.0 V
alter @vmip[pulse] = [ 1.0 1.0 0 40p 40p 164.918p 409.836p ]
alter @vtip[sin] = [ 0 0.6 2.44e9 ]
alter @vmin[pulse] = [ 1.0 1.0 0 40p 40p 164.918p 409.836p ]
alter @vmqp[pulse] = [ 1.0 1.0 0 40p 40p 164.918p 409.836p ]
alter @vmqn[pulse] = [ 1.0 1.0 0 40p 40p 164.918p 409.836p ]
alter vmission dc = 0
alter vtest_i dc = $&supply
tran 11.7p 130n 0 11.7p
wrdata conv_test_i.txt v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)

* test-LO Q
alter vtest_i dc = 0
alter vtest_q dc = $&supply
tran 11.7p 130n 0 11.7p
wrdata conv_test_q.txt v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
