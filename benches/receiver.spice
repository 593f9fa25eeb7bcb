* receiver fixture: supply, bias current, pad and Ls, the analog blocks and the output loads
* The including deck drives src (through the 50 ohm source), the switch gates or LO pins, and pd.
.include circuit/core.spice
.include circuit/inductor_q10.spice
.include circuit/x_tank.spice

vdd vdd 0 {vdd}
ibias 0 ibias 100u

rs src rf_in 50
cpad rf_in 0 300f
xls rf_in 0 inductor_q10

xcore rf_in x vg_lna vg_p vsw g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd 0 core
xtank x 0 x_tank
xbias ibias vg_lna vg_p vtail x vsw mon 0 0 0 pd vdd 0 bias
xbbi if_ip if_in out_ip out_in vtail vdd 0 bb_amp
xbbq if_qp if_qn out_qp out_qn vtail vdd 0 bb_amp
rli out_ip out_in 10k
cli out_ip out_in 1p
rlq out_qp out_qn 10k
clq out_qp out_qn 1p
rmon mon 0 1meg
