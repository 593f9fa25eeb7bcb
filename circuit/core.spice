* drawn core: LNA and the I and Q mixers
.subckt core rf x vg_lna vg_p vsw g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd vss
xlna rf x vg_lna vg_p vsw vdd vss lna
xmixi x g_ip g_in if_ip if_in vdd vss mixer
xmixq x g_qp g_qn if_qp if_qn vdd vss mixer

* LO common mode for the switch replicas above M2 and its servo replica
* The four switch gates average to the LO common mode in every mode, and the
* 0.8 pF holds the node against the LO. Each 21 kohm is a small load on a gate.
xrvi g_ip vsw vss sky130_fd_pr__res_high_po_0p35 l=20
xrvn g_in vsw vss sky130_fd_pr__res_high_po_0p35 l=20
xrvq g_qp vsw vss sky130_fd_pr__res_high_po_0p35 l=20
xrvr g_qn vsw vss sky130_fd_pr__res_high_po_0p35 l=20
xcv vsw vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends core
