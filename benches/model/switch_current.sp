goalband_frontend model parameters of the switch pairs' common sources, RF current reaching the switches
* Run by frontend_measure.model_bench, which sets the probe variables of
* M3I, M3Q and of the switches whose gates are g_ip and g_qp. The LO pins are
* held at 1.4 and 0.6 V, so one switch of each pair is on, then at 1.0 V,
* so both are half on.
.include benches/receiver.spice

* antenna: 2.45 GHz, 2 mV EMF from 50 ohm
vsrc src 0 dc 0 sin(0 2m 2.45e9)

* LO pins through 50 ohm, and the LO mux in mission mode
vgip tip 0 dc 1.4
vgin tin 0 dc 0.6
vgqp tqp 0 dc 1.4
vgqn tqn 0 dc 0.6
rlip tip lo_ip 50
rlin tin lo_in 50
rlqp tqp lo_qp 50
rlqn tqn lo_qn 50
vmission mission_s 0 dc {vdd}
rmission mission_s mission 1k
rtest_i test_i 0 1k
rtest_q test_q 0 1k
xlomux lo_ip lo_in lo_qp lo_qn g_ip g_in g_qp g_qn mission test_i test_q pd vsw vdd 0 lo_mux
rpd pd 0 1k

.control
set wr_singlescale
set wr_vecnames
save $save_m3i $save_m3q $save_switch_i $save_switch_q
op
let op_g_switch_i = $g_switch_i
echo "op_g_switch_i = $&op_g_switch_i"
let op_g_switch_q = $g_switch_q
echo "op_g_switch_q = $&op_g_switch_q"

* 35 points per RF cycle; the last 40 cycles are fitted, after the tank has settled
tran 11.7p 30n 0 11.7p
let i_m3i = $id_m3i
let i_m3q = $id_m3q
let i_switch_i = $id_switch_i
let i_switch_q = $id_switch_q
wrdata switch_one_on.txt i_m3i i_m3q i_switch_i i_switch_q

* both switches half on: the switch current is the pair's, the sum of both
alter vgip dc = 1.0
alter vgin dc = 1.0
alter vgqp dc = 1.0
alter vgqn dc = 1.0
op
let op_g_even_i = $g_pair_i
echo "op_g_even_i = $&op_g_even_i"
let op_g_even_q = $g_pair_q
echo "op_g_even_q = $&op_g_even_q"
.endc
.end
