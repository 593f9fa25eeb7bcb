* core as drawn in the schematic, two levels, for the core device tests
.subckt lna rf x vg_lna vg_p vsw vdd vss
xm1 x vg_lna rf vss sky130_fd_pr__nfet_01v8 w=240 l=0.18 nf=24
xmp x vg_p sp vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=64
xrp1 vdd sp vss sky130_fd_pr__res_high_po_2p85 l=3.13
xm2 dm2 x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4
xmc x vsw dm2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
cwx x vss 10f
.ends lna

.subckt mixer x lo_p lo_n if_p if_n vdd vss
xm3 cs x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4
xsp if_p lo_p cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
xsn if_n lo_n cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
xcbp lo_p cs sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrlp vdd if_p vss sky130_fd_pr__res_high_po_0p69 l=18.5
xrln vdd if_n vss sky130_fd_pr__res_high_po_0p69 l=18.5
xcfp if_p vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
.ends mixer

.subckt core rf x vg_lna vg_p g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd vss
xlna rf x vg_lna vg_p vsw vdd vss lna
xrvi g_ip vsw vss sky130_fd_pr__res_high_po_0p35 l=20
xmixi x g_ip g_in if_ip if_in vdd vss mixer
xmixq x g_qp g_qn if_qp if_qn vdd vss mixer
.ends core
