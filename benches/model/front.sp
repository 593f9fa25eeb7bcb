goalband_frontend model parameters of the LNA, node x, the mirror, the LO path and the IF load
* Run by frontend_measure.model_bench, which sets the device variables
* ($gm_m1, ...) from the core's devices found by their nets.
.include benches/receiver.spice

* antenna with an AC source, 50 ohm
vsrc src 0 dc 0 ac 1

* LO pins at the 1.0 V common mode through 50 ohm, and the LO mux in mission mode
vgip tip 0 dc 1.0 ac 0
vgin tin 0 dc 1.0
vgqp tqp 0 dc 1.0
vgqn tqn 0 dc 1.0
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

* differential test current into the I IF nodes, off for the RF runs
iifp 0 if_ip dc 0 ac 0
iifn 0 if_in dc 0 ac 0

.control
save all $save_op
op
let op_id_m1 = $id_m1
echo "op_id_m1 = $&op_id_m1"
let op_gm_m1 = $gm_m1
echo "op_gm_m1 = $&op_gm_m1"
let op_id_m2 = $id_m2
echo "op_id_m2 = $&op_id_m2"
let op_gm_m2 = $gm_m2
echo "op_gm_m2 = $&op_gm_m2"
let op_id_m3i = $id_m3i
echo "op_id_m3i = $&op_id_m3i"
let op_gm_m3i = $gm_m3i
echo "op_gm_m3i = $&op_gm_m3i"
let op_id_m3q = $id_m3q
echo "op_id_m3q = $&op_id_m3q"
let op_gm_m3q = $gm_m3q
echo "op_gm_m3q = $&op_gm_m3q"
let op_if_cm = (v(if_ip) + v(if_in) + v(if_qp) + v(if_qn))/4
echo "op_if_cm = $&op_if_cm"
let op_x = v(x)
echo "op_x = $&op_x"

set wr_singlescale
set wr_vecnames
save v(src) v(rf_in) v(x) l.xls.l1#branch

* node x about the band
ac lin 9 2.0e9 2.9e9
let inductor = l.xls.l1#branch
wrdata front_band.txt v(src) v(rf_in) v(x) inductor

* LO path from the pin to the switch gate
alter @vsrc[acmag] = 0
alter @vgip[acmag] = 1
save v(lo_ip) v(g_ip)
ac lin 1 2.44e9 2.44e9
wrdata front_lo.txt v(lo_ip) v(g_ip)

* The I gates go to the LO's extremes for the IF load, one switch on as it is
* for most of the LO cycle; with both half on, the injected current would
* also flow across through the pair.
alter vgip dc = 1.4
alter vgin dc = 0.6
alter @vgip[acmag] = 0

* IF load of the I mixer, differential
alter @iifp[acmag] = 0.5
alter @iifn[acmag] = -0.5
save v(if_ip) v(if_in)
ac dec 5 1e6 1e10
let if_diff = v(if_ip) - v(if_in)
wrdata front_if.txt if_diff
.endc
.end
