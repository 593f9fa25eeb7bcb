goalband_frontend ID2 servo, loop gain and start-up
* Run through frontend_measure.probed_run, which sets id_m1, id_m2, id_m3i and
* save_m2 from the devices it finds by their nets, because the transient must
* save M2's current and the extracted core renumbers its devices.
.include circuit/core.spice
.include circuit/inductor_q10.spice
.include circuit/x_tank.spice

* supplies: DC for the loop gain, a 2 us ramp in the transient
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
ibias 0 ibias dc 100u pwl(0 0 2u 100u)
vpd pdsrc 0 dc 0 pwl(0 0 40u 0 40.1u {vdd} 45u {vdd} 45.1u 0)
rpd pdsrc pd 1k

* antenna side
vsrc src 0 dc 0
rs src rf_in 50
cpad rf_in 0 300f
xls rf_in 0 inductor_q10

* LO pins held at the common mode, through the LO mux in mission mode
* The mux pulls vsw to vss in power-down and lets it back through its filter,
* which the restart must see.
vlo lo 0 dc 1.0 pwl(0 0 2u 1.0)
rlip lo lo_ip 50
rlin lo lo_in 50
rlqp lo lo_qp 50
rlqn lo lo_qn 50
rmission vdd mission 1k
rtest_i test_i 0 1k
rtest_q test_q 0 1k
xlomux lo_ip lo_in lo_qp lo_qn g_ip g_in g_qp g_qn mission test_i test_q pd vsw vdd 0 lo_mux

* loop broken at the sense input, which is 40 kohm against 1/gm2 at x
vinj xsense x dc 0 ac 0
xcore rf_in x vg_lna vg_p vsw g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd 0 core
xtank x 0 x_tank
xbias ibias vg_lna vg_p vtail xsense vsw mon 0 0 0 pd vdd 0 bias
rmon mon 0 1meg

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let id2_op = 1e6*$id_m2
let id1_op = 1e3*$id_m1
let id3_op = 1e6*$id_m3i
set id2_value = "$&id2_op"
echo "operating point: ID1 $&id1_op mA, ID2 $&id2_op uA, ID3 $&id3_op uA, x $&v(x) V, vg_lna $&v(vg_lna) V, vg_p $&v(vg_p) V, vtail $&v(vtail) V"

* loop gain T = -v(x)/v(xsense)
alter vinj ac = 1
ac dec 40 1k 10g
let loop = -v(x)/v(xsense)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=f_unity
let margin = 180 + phase_unity
set margin_value = "$&margin"
let dc_gain = loop_mag[0]
echo "loop gain at 1 kHz $&dc_gain"

* start-up from the supply ramp, then a power-down pulse
save $save_m2 v(vg_lna) v(x) v(pd)
tran 5n 70u 0 20n
let id2_tran = 1e6*$id_m2
meas tran id2_ramp find id2_tran at=38u
meas tran id2_off find id2_tran at=44u
meas tran vg_lna_off find v(vg_lna) at=44u
meas tran id2_release find id2_tran at=68u
echo "id2_ramp_ua = $&id2_ramp"
echo "id2_power_down_ua = $&id2_off"
echo "id2_release_ua = $&id2_release"

* The release figure shows a restart only if pd really pulled vg_lna down.
let target = 80
let ok_ramp = abs(id2_ramp/target - 1) le 0.2
let ok_off = vg_lna_off lt 0.1
let ok_release = abs(id2_release/target - 1) le 0.2
echo "id2_ua = $id2_value"
if ok_ramp and ok_off and ok_release
  echo "phase_margin_deg = $margin_value"
else
  echo "start-up failed: no phase margin printed"
end
.endc
.end
