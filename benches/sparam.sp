goalband_frontend input match and stability, antenna pin to node x with the mixers as load
.include benches/receiver.spice

* antenna source; the 50 ohm source resistor stays for the operating point
vsrc src 0 dc 0

* LO gates at the common mode through 50 ohm
vlo lo 0 dc 1.0
rlip lo g_ip 50
rlin lo g_in 50
rlqp lo g_qp 50
rlqn lo g_qn 50
.include benches/lo_common_mode.spice

* test currents into the two ports
iport1 0 rf_in dc 0 ac 0
iport2 0 x dc 0 ac 0

rpd pd 0 1k

.control
set wr_singlescale
set wr_vecnames
op
echo "operating point: x $&v(x) V, vg_lna $&v(vg_lna) V"

alter iport1 ac = 1
ac dec 50 0.1e9 10e9
wrdata wide_port1.txt v(rf_in) v(x)
ac lin 11 2.4e9 2.4835e9
wrdata band_port1.txt v(rf_in) v(x)

alter iport1 ac = 0
alter iport2 ac = 1
ac dec 50 0.1e9 10e9
wrdata wide_port2.txt v(rf_in) v(x)
ac lin 11 2.4e9 2.4835e9
wrdata band_port2.txt v(rf_in) v(x)
.endc
.end
