* one LO path, enough for the lo_mux post script's tests
.subckt lo_mux lo_ip lo_in lo_qp lo_qn g_ip g_in g_qp g_qn mission test_i test_q pd vdd vss
xn g_ip ng lo_ip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp g_ip pg lo_ip vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr mission ng vss sky130_fd_pr__res_high_po_0p35 l=10
.ends lo_mux
