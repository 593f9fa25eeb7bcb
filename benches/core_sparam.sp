goalband_frontend core input match, antenna pin with the pad, Ls, the x tank and the bias block around the core
.include circuit/inductor_q10.spice
.include circuit/x_tank.spice
.include circuit/bias.spice
.include circuit/bb_amp.spice

vdd vdd 0 {vdd}
ibias 0 ibias 100u

* antenna source and pad; the 50 ohm source resistor stays for the operating point
vsrc src 0 dc 0
rs src rf_in 50
cpad rf_in 0 300f
xls rf_in 0 inductor_q10

xcore rf_in x vg_lna vg_p vsw g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd 0 core
xtank x 0 x_tank
xbias ibias vg_lna vg_p vtail x vsw mon 0 0 0 pd vdd 0 bias
rpd pd 0 1k
rmon mon 0 1meg

* IF nodes into the baseband amplifiers and their loads, as in the receiver
xbbi if_ip if_in out_ip out_in vtail vdd 0 bb_amp
xbbq if_qp if_qn out_qp out_qn vtail vdd 0 bb_amp
rli out_ip out_in 10k
cli out_ip out_in 1p
rlq out_qp out_qn 10k
clq out_qp out_qn 1p

* switch gates at the LO common mode through 50 ohm
vlo lo 0 dc 1.0
rlip lo g_ip 50
rlin lo g_in 50
rlqp lo g_qp 50
rlqn lo g_qn 50
.include benches/lo_common_mode.spice

* test currents into the antenna pin and node x
iport1 0 rf_in dc 0 ac 0
iport2 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
echo "operating point: x $&v(x) V, vg_lna $&v(vg_lna) V"

alter iport1 ac = 1
ac lin 11 2.4e9 2.4835e9
wrdata band_port1.txt v(rf_in) v(x)

alter iport1 ac = 0
alter iport2 ac = 1
ac lin 11 2.4e9 2.4835e9
wrdata band_port2.txt v(rf_in) v(x)
.endc
.end
