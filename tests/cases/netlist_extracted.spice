* the same cell flat, as an extraction gives it: renumbered, fingers apart, one channel reversed
.subckt top x g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd vss
X0 x x vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=20 l=0.15
X1 vss x x vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=20 l=0.15
X2 xmixi_cs x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
X3 xmixq_cs x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
X4 if_ip g_ip xmixi_cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X5 xmixi_cs g_in if_in vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X6 if_qp g_qp xmixq_cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X7 if_qn g_qn xmixq_cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X8 vdd if_ip vss sky130_fd_pr__res_high_po_0p69 l=18.5
X9 if_in vdd vss sky130_fd_pr__res_high_po_0p69 l=18.5
X10 vdd if_qp vss sky130_fd_pr__res_high_po_0p69 l=18.5
X11 vdd if_qn vss sky130_fd_pr__res_high_po_0p69 l=18.5
X12 g_ip xmixi_cs sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
X13 g_qp xmixq_cs sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
Cw0 x vss 1.2e-14
Cw1 xmixi_cs vss 3e-15
.ends top
