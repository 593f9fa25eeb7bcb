goalband_frontend model parameters of the switch pair's current split and of the diode M2
* Run by frontend_measure.model_bench, which sets x_bias, the transconductors'
* gate voltage that the front deck found, and the probe variables of M2.
* M1 and MP are off, so the source at x feeds M2 and both transconductors alone.
.include circuit/inductor_q10.spice
vdd vdd 0 {vdd}
vdx dx 0 dc 0
bx xg 0 v = {x_bias} + v(dx)
rx xg x 50
* the replicas' gate, 0.95 of the LO common mode as the LO mux's divider makes it
vsw vsw 0 dc 0.95
xls rf 0 inductor_q10

* I gates about the 1.0 V LO common mode, through 50 ohm each; Q at the common mode
vdiff d 0 dc 0
bp lp 0 v = 1.0 + 0.5*v(d)
bn ln 0 v = 1.0 - 0.5*v(d)
rp lp g_ip 50
rn ln g_in 50
vq g_qp 0 dc 1.0
rq g_qp g_qn 50

xcore rf x 0 vdd vsw g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd 0 core

.control
set wr_singlescale
set wr_vecnames
save v(if_ip) v(if_in) v(vdd) v(x) $save_m2
dc vdiff -0.8 0.8 0.02
let drop_p = v(vdd) - v(if_ip)
let drop_n = v(vdd) - v(if_in)
wrdata switch_pair.txt drop_p drop_n

* M2's current against its gate, about the bias; the gate is v(x), which
* sits below the source by the drop on its 50 ohm
dc vdx -0.3 0.3 0.01
let i_m2 = $id_m2
wrdata diode.txt v(x) i_m2
.endc
.end
