* LO multiplexer in front of the mixer switch gates

.subckt lo_mux lo_ip lo_in lo_qp lo_qn g_ip g_in g_qp g_qn mission test_i test_q pd vcm_lo vdd vss

* Mode decode
* Priority is pd, then mission, then test_i, then test_q. The controller keeps
* the modes one-hot, and the priority only stops two paths from fighting on a
* switch gate if it ever fails to.
xipd pd pd_b vdd vss lo_mux_inv
xnm mission pd_b m_b vdd vss lo_mux_nand2
xim m_b m vdd vss lo_mux_inv
xnfree mission pd free vdd vss lo_mux_nor2
xifree free free_b vdd vss lo_mux_inv
xnti test_i free ti_b vdd vss lo_mux_nand2
xiti ti_b ti vdd vss lo_mux_inv
xnfq test_i free_b free_q vdd vss lo_mux_nor2
xntq test_q free_q tq_b vdd vss lo_mux_nand2
xitq tq_b tq vdd vss lo_mux_inv

* Switch enables
xneip m ti eip_b vdd vss lo_mux_nor2
xieip eip_b eip vdd vss lo_mux_inv
xnet ti tq et_b vdd vss lo_mux_nor2
xiet et_b et vdd vss lo_mux_inv
xnoff eip tq off vdd vss lo_mux_nor2

* LO paths
xtip lo_ip g_ip eip eip_b vdd vss lo_mux_tg
xtin lo_in g_in m m_b vdd vss lo_mux_tg
xtqp lo_qp g_qp m m_b vdd vss lo_mux_tg
xtqn lo_qn g_qn m m_b vdd vss lo_mux_tg

* Test tone to the Q side
xttq lo_ip g_qp tq tq_b vdd vss lo_mux_tg

* Dummies
* Always off. The test-Q switch hangs one extra gate on lo_ip and on g_qp, so
* we give every other LO pin and switch gate one as well and the four phases
* see the same load. The lo_qp dummy ends on g_ip because g_qp already has one.
xdin lo_in g_in vss vdd vdd vss lo_mux_tg
xdqp lo_qp g_ip vss vdd vdd vss lo_mux_tg
xdqn lo_qn g_qn vss vdd vdd vss lo_mux_tg

* Common-mode clamps
xcip vcm_lo g_ip tq tq_b vdd vss lo_mux_tg
xcin vcm_lo g_in et et_b vdd vss lo_mux_tg
xcqp vcm_lo g_qp ti ti_b vdd vss lo_mux_tg
xcqn vcm_lo g_qn et et_b vdd vss lo_mux_tg

* Common-mode filter
* The corner is near 1.8 MHz, so the 0.6 V test tone leaves well under 1 mV of
* ripple on vcm_lo, and the MIM holds the node near 32 ohm at the LO.
xrcm lo_ip vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=43  $ about 44 kohm, a negligible load on lo_ip
xccm vcm_lo vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ about 2 pF

* Pull-downs
* Regular nfets here and in the logic are drawn at L=0.18. At L=0.15 the kit's
* model sends ngspice into gmin stepping at every DC point at ff_cold.
xpip g_ip off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds a gate against LO feedthrough
xpin g_in off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xpqp g_qp off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xpqn g_qn off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same

.ends lo_mux

* Transmission gate with its own gate drivers
* The drivers are weak on purpose. At the LO the gates follow the channel, so
* the gate capacitance barely loads the LO pin or the switch gate, and with no
* shared gate line one LO phase cannot reach another through it. The gates then
* swing about 0.3 V past the rails in step with the channel, so the gate to
* channel voltage stays below its static value. A mode change takes about 10 ns.
.subckt lo_mux_tg a b en en_b vdd vss
xn b ng a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ low half of the swing, smaller drain on the switch gate
xp b pg a vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9  $ lvt minimum L, alone near 1 V at ss_cold, sets about 410 ohm
xgn ng en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ tens of kohm, see above
xgnp ng en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ tens of kohm, see above
xgp pg en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ tens of kohm, see above
xgpp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ tens of kohm, see above
.ends lo_mux_tg

* Logic
.subckt lo_mux_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static logic
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances the nfet
.ends lo_mux_inv

.subckt lo_mux_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances the nfets
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances the nfets
.ends lo_mux_nand2

.subckt lo_mux_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static logic
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static logic
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two in series
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two in series
.ends lo_mux_nor2
