* a core flat as Magic extracts it: renumbered, devices split into parts with
* some channels reversed, a dummy, the switches and the loads
.subckt core rf x vg_lna vg_p vsw g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
X1 x vg_lna rf vss sky130_fd_pr__nfet_01v8 w=120 l=0.18
X2 rf vg_lna x vss sky130_fd_pr__nfet_01v8 w=120 l=0.18
X3 xlna_sp vg_p x vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35
X4 x vg_p xlna_sp vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35
X5 xlna_dm2 x vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
X6 vss x xlna_dm2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
X7 xlna_dm2 vsw x vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
X8 xmixi_cs x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35
X9 vss x xmixq_cs vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35
X10 if_ip g_ip xmixi_cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X11 xmixi_cs g_in if_in vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X12 if_qp g_qp xmixq_cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X13 if_qn g_qn xmixq_cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X14 vdd if_ip vss sky130_fd_pr__res_high_po_0p69 l=18.5
X15 vdd if_in vss sky130_fd_pr__res_high_po_0p69 l=18.5
C0 x vss 12f
.ends core
