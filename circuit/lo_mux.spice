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
xtip lo_ip g_ip eip eip_b nbias vdd vss lo_mux_tg
xtin lo_in g_in m m_b nbias vdd vss lo_mux_tg
xtqp lo_qp g_qp m m_b nbias vdd vss lo_mux_tg
xtqn lo_qn g_qn m m_b nbias vdd vss lo_mux_tg

* Test tone to the Q side
xttq lo_ip g_qp tq tq_b nbias vdd vss lo_mux_tg

* Dummies
* Always off. The test-Q switch hangs one extra gate on lo_ip and on g_qp, so
* we give every other LO pin and switch gate one as well and the four phases
* see the same load. The lo_qp dummy ends on g_ip because g_qp already has one.
xdin lo_in g_in vss vdd nbias vdd vss lo_mux_tg
xdqp lo_qp g_ip vss vdd nbias vdd vss lo_mux_tg
xdqn lo_qn g_qn vss vdd nbias vdd vss lo_mux_tg

* Common-mode clamps
xcip vcm g_ip tq tq_b nbias vdd vss lo_mux_tg
xcin vcm g_in et et_b nbias vdd vss lo_mux_tg
xcqp vcm g_qp ti ti_b nbias vdd vss lo_mux_tg
xcqn vcm g_qn et et_b nbias vdd vss lo_mux_tg

* Common-mode filter
* vcm is the clamp level in test mode. The corner near 7 MHz leaves about 2 mV
* of test-tone ripple. With 44 kohm (1.8 MHz) the clamp current's small DC
* part moved vcm by 7 mV over some 300 ns after a mode change, and the
* test-mode IF offset with it.
xrcm lo_ip vcm_r vss sky130_fd_pr__res_high_po_0p35 l=9.5  $ about 10.4 kohm, cut from 11.4 so that the switch's resistance and capacitance leave the corner in place
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ about 2 pF

* Switch replicas' gate line
* 0.95 of the LO common mode, so that the replicas above M2 and in the servo
* keep 50 mV of V_DS - V_DSAT at ff_hot, where x is only 0.5 V. A ratio of
* like resistors holds the step over the corners. The divider's 0.5 uA drops
* 5 mV on the filter resistor.
xrsa vcm vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=91  $ about 96 kohm
xrsb vcm_lo vss vss sky130_fd_pr__res_high_po_0p35 l=1729  $ 19 times xrsa
xcsw vcm_lo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF, 90 ns with the divider, holds the replica gates against x

* Power-down
* vcm_lo is pulled to vss, so both switch replicas and the mirror diode M2
* turn off. A switch opens the filter from lo_ip first, because grounding
* the filter through its resistor would draw 91 uA from lo_ip. The switch
* carries the filter's LO current, and smaller ones rectified it: at W=16 the
* test-mode clamp level rose 2 mV at ss_cold.
xscn vcm_r pd_b vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lets vcm follow lo_ip below 0.6 V in the bench's sweeps
xscp vcm_r pd_sw vcm vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74  $ 140 to 330 ohm at 1 V, lvt because a regular pfet is off there at ss_cold
xpcm vcm_lo pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the replica line in about 5 ns, and vcm through the divider
* The switch's gate picks up the LO ripple on vcm_r. Driven from the pd pin
* through 1 kohm, the first one (W=16) took pd 16 mV below vss, 2.0 V across
* the pd inverter's pfet at 1.98 V, so the gate has a strong driver of its own.
xdsw pd_b pd_sw vdd vss lo_mux_drv

* Well bias for the switch pfets
* About 0.8 vdd. A lower bias lets the test tone's peak forward-bias the pfet
* junctions at ss, and a higher one lets the wells' swing at ff put more than
* 2 V on their junction to the substrate. In power-down the divider opens at
* the bottom, and the wells rise to vdd, above LO pins at 1.0 V, with no
* current drawn.
xrb1 vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=25  $ about 25 kohm, 16 uA at 1.98 V keeps the wells' settling near 30 ns
xrb2 nbias nbias_low vss sky130_fd_pr__res_high_po_0p35 l=100  $ about 100 kohm
xbpd nbias_low pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few kohm under the 100 kohm
xcb nbias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ about 0.13 pF against the wells' LO current

* Pull-downs
* Regular nfets here and in the logic are drawn at L=0.18. At L=0.15 the kit's
* model sends ngspice into gmin stepping at every DC point at ff_cold.
xpip g_ip off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds a gate against LO feedthrough
xpin g_in off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xpqp g_qp off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xpqn g_qn off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same

.ends lo_mux

* Transmission gate
* The pfet's gate and n-well are fed through poly resistors, so both follow
* the channel at the LO. Its large gate then barely loads the LO pin or the
* switch gate, its oxide sees no more than the static gate-to-channel voltage,
* and the swing below vss stays on the gate resistor. The well sits on deep
* n-well (the DNW diode), and its bias keeps the drain and source junctions
* reverse-biased. The nfet's body is the substrate, so a gate following the LO
* above vdd would put that swing across its oxide. A MIM holds its gate at the
* rail instead. A mode change takes about 4 ns.
.subckt lo_mux_tg a b en en_b nbias vdd vss
xn b ng a vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74  $ low half of the swing, 14 um beside the biased pfet gives 380 ohm at ss_cold
xp b pg a nw sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9  $ lvt minimum L, carries the path near 1 V at ss_cold
xdn en_b ng vdd vss lo_mux_drv
xcn ng vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF, 40 times the nfet's gate, keeps ng within 10 mV of vdd under the test tone
xdp en pgd vdd vss lo_mux_drv
xrg pgd pg nw sky130_fd_pr__res_high_po_0p35 l=20  $ about 20 kohm, 75 times the gate's reactance at the LO, 5 ns with it
xrw nbias nw nw sky130_fd_pr__res_high_po_0p35 l=30  $ about 30 kohm, 40 times the well's reactance at the LO, 3 ns with it
xdw vss nw sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60  $ pfet well and both resistors, 14 by 14 um
.ends lo_mux_tg

* Gate driver
* Strong, so that the resistor feed and the MIM leave its output within a few
* mV of its rail. The nfet is drawn as two fingers, because a single 4 um
* finger sends ngspice into gmin stepping at every DC point at ff_cold. Its
* pfet and the logic's are drawn at L=0.18, because at L=0.15 they leaked
* 10.7 uA in power-down at ff_hot.
.subckt lo_mux_drv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ about 150 ohm on
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ balances the nfet
.ends lo_mux_drv

* Logic
.subckt lo_mux_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static logic
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances the nfet
.ends lo_mux_inv

.subckt lo_mux_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances the nfets
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances the nfets
.ends lo_mux_nand2

.subckt lo_mux_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static logic
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static logic
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two in series
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two in series
.ends lo_mux_nor2
