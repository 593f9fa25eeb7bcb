* one transmission gate with a resistive gate feed, for the stress measurement's tests
.subckt cell a b vdd vss
xn b g a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp b gp a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr g gp vss sky130_fd_pr__res_high_po_0p35 l=10
xc g vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cell
