* bias: reference mirror, MP mirror, ID2 servo and monitor mux
.subckt bias ibias vg_lna vg_p vtail x mon mon_x mon_g mon_t pd vdd vss

* wide-swing cascode reference, 100 uA in 5 units of 2/1
* 2.5 kohm lifts the cascode gates 0.25 V above vtail
xrc ibias vtail vss sky130_fd_pr__res_high_po w=0.69 l=4.19
xmcr vtail ibias d0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5
+ ad=1.74 as=1.74 pd=13.74 ps=13.74
xm0 d0 vtail vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5
+ ad=1.74 as=1.74 pd=13.74 ps=13.74

* MP replica, 4 of the 64 MP fingers and 16 Rp in 4 units, fed 200 uA for IB of 3.2 mA
* No cascode on this sink, because vg_p falls to 0.28 V at ss_cold. Its output
* conductance lifts IB to about 3.6 mA at typical.
xmp0 vg_p vtail vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10
+ ad=2.9 as=3.48 pd=22.9 ps=27.48
xmpr vg_p vg_p spr vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xrr1 vdd rr1 vss sky130_fd_pr__res_high_po_2p85 l=3.13
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po_2p85 l=3.13
xrr3 rr2 rr3 vss sky130_fd_pr__res_high_po_2p85 l=3.13
xrr4 rr3 spr vss sky130_fd_pr__res_high_po_2p85 l=3.13

* PMOS reference, one unit (20 uA)
xmcq pg ibias dq vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq0 dq vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica diode, one finger of M2 at ID2/4
xmrs rep pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2r rep rep vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* sense low-pass, 40 kohm and 0.1 pF, 40 MHz
xrs x xf vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xcs xf vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* level shifters, so the OTA pair sits near 1 V where an NMOS pair and its tail have room
xmsa sa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfa vss xf sa sa sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb sb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfb vss rep sb sb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* servo OTA, NMOS pair on 1.25 uA
* x on the diode side, so a high x raises vg_lna and M1 takes more of IB
xmot tail vtail vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoa oa sa tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmob vc sb tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmla oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb vc oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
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
