* two-level cell like the core, for the netlist reader's tests
.subckt pair x g_p g_n out_p out_n vdd vss
xm3 cs x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xsp out_p g_p cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2  $ switch
xsn out_n g_n cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
xrlp vdd out_p vss sky130_fd_pr__res_high_po_0p69 l=18.5
xrln vdd out_n vss sky130_fd_pr__res_high_po_0p69 l=18.5
xcb g_p cs sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
.ends pair

.subckt top x g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd vss
xm2 x x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4
xmixi x g_ip g_in if_ip if_in vdd vss pair
xmixq x g_qp g_qn if_qp if_qn vdd vss pair
.ends top
