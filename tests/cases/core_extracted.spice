* the same core flat, as Magic extracts it: renumbered, M2 and M3I split into
* fingers with some channels reversed, and parasitic capacitors
.subckt core rf x vg_lna vg_p g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd vss
X0 vss x xlna_dm2 vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=0.15
X1 xlna_dm2 x vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=0.15
X2 xmixq_cs x vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
X3 xlna_dm2 x vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X4 vss x xmixi_cs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
X5 xmixi_cs x vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
X6 vss x xlna_dm2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X7 xmixq_cs x vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
X8 rf vg_lna x vss sky130_fd_pr__nfet_01v8 w=240 l=0.18
X9 x vg_p xlna_sp vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35
X10 xlna_sp vdd vss sky130_fd_pr__res_high_po_2p85 l=3.13
X11 xmixi_cs g_in if_in vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X12 if_ip g_ip xmixi_cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X13 if_qp g_qp xmixq_cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X14 if_qn g_qn xmixq_cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X15 if_in vdd vss sky130_fd_pr__res_high_po_0p69 l=18.5
X16 vdd if_ip vss sky130_fd_pr__res_high_po_0p69 l=18.5
X17 vdd if_qp vss sky130_fd_pr__res_high_po_0p69 l=18.5
X18 vdd if_qn vss sky130_fd_pr__res_high_po_0p69 l=18.5
X19 g_ip xmixi_cs sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
X20 x vsw xlna_dm2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
X21 g_ip vsw vss sky130_fd_pr__res_high_po_0p35 l=20
C0 x vss 1.2e-14
C1 xmixi_cs vss 3e-15
.ends core
