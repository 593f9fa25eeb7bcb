* bias: reference mirror, MP mirror, ID2 servo and monitor mux
.subckt bias ibias vg_lna vg_p vtail x vsw mon mon_x mon_g mon_t pd vdd vss

* wide-swing cascode reference, 100 uA in 5 units of 2/1
* The pin reaches the diode node through 2.5 kohm, which keeps the pad's
* capacitance out of the reference's loop.
xrc ibias vtail vss sky130_fd_pr__res_high_po w=0.69 l=4.19
xmcr vtail vcas d0 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=5
+ ad=1.74 as=1.74 pd=13.74 ps=13.74
xm0 d0 vtail vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5
+ ad=1.74 as=1.74 pd=13.74 ps=13.74

* cascode bias, from its own branch
* An uncascoded copy feeds it, so the reference starts before vcas is up.
xmb0 pb vtail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
xmbc vcas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
* A regular-Vt diode at 8 times the cascodes' density over lvt cascodes
* leaves xm0 and xmq0 0.32 to 0.50 V, 120 to 210 mV above V_DSAT at the corners.
xmcc vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* quarter-density gate for the MP replica's sink and the OTA tail, 20 uA
xmnp vn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
xmnd vn vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

* MP replica, 4 of the 40 MP fingers over two of the Rp units in series, fed
* about 265 uA for IB near 2.65 mA
* vg_p falls to 0.24 V at ss_cold and 0.32 V at ss_hot, which leaves no room
* for a cascode and too little for the reference's density, so the sink runs
* at a quarter of it.
xmp0 vg_p vn vss vss sky130_fd_pr__nfet_01v8 w=212 l=2 nf=53
+ ad=31.32 as=31.32 pd=231.66 ps=231.66
xmpr vg_p vg_p spr vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xrr1 vdd rr1 vss sky130_fd_pr__res_high_po_2p85 l=6.05
xrr2 rr1 spr vss sky130_fd_pr__res_high_po_2p85 l=6.05

* PMOS reference, one unit (20 uA), at the reference's V_DS
xmcq pg vcas dq vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq0 dq vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* long and wide, so the 1:4 copy for the replica adds little to ID2's spread;
* W/L of 8 keeps the overdrive low enough for the followers' sources at ss_cold
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74

* replica of M2 and the switch replica above it, at the ID2 target of 80 uA
* A full copy, because with one finger the replica's mismatch alone moved ID2 by
* 9 % (sigma). Its cascode takes vsw, so it sits at M2's V_DS at every corner.
xmrs rep pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22
xmsr rep vsw drep vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2r drep rep vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* sense low-pass, 40 kohm and 0.1 pF, 40 MHz
xrs x xf vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xcs xf vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* level shifters, so the OTA pair sits near 1 V where an NMOS pair and its tail have room
* Their offset adds straight to the servo's, so they are large: at 1 um by
* 4 um the two followers alone moved ID2 by about 10 % (sigma). Their V_SG
* stays low at W/L 32, so the sources keep 0.3 V at ss_cold.
xmsa sa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfa vss xf sa sa sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9
xmsb sb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb vss rep sb sb sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9

* servo OTA, lvt NMOS pair on about 1.7 uA
* x on the diode side, so a high x raises vg_lna and M1 takes more of IB
* The input common mode moves 0.55 V over the corners with the followers'
* V_SG. The lvt pair keeps the tail 0.29 V up at ff_hot, where it is lowest,
* and the pair 0.13 V across at ss_cold, where it is highest.
xmot tail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair and load sized for offset; the load stays small, because its gate
* capacitance sets the mirror pole, which must stay well above the loop's 2 MHz
xmoa oa sa tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
xmob vc sb tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
xmla oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlb vc oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole, 10 pF
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
* 4 kohm keeps the 2 pF at M1's gate the only AC ground there
xriso vc vg_lna vss sky130_fd_pr__res_high_po w=0.69 l=7.38

* power-down
xipd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xipd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_t vtail pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_c vc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_p vg_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_q pg pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_n vn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* In power-down x and rep rise to vdd, which leaves the followers off and
* their sources floating high. The pair then conducts from both loads into vc,
* 43 uA at tt, unless its gates are held low.
xsw_sa sa pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_sb sb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* monitor mux, node x behind 20 kohm
xrmx x xm vss sky130_fd_pr__res_high_po w=0.35 l=20.55
xtgx_n xm mon_x mon vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgx_p xm mon_x_b mon vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgg_n vg_lna mon_g mon vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgg_p vg_lna mon_g_b mon vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgt_n vtail mon_t mon vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgt_p vtail mon_t_b mon vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xix_p mon_x_b mon_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xix_n mon_x_b mon_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xig_p mon_g_b mon_g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xig_n mon_g_b mon_g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xit_p mon_t_b mon_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xit_n mon_t_b mon_t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias
