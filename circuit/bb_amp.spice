* baseband amplifier, resistively loaded NMOS pair with source degeneration
.subckt bb_amp in_p in_n out_p out_n vtail vdd vss

* tails, 8 units of the bias mirror each, 160 uA a side
xmtp sp vtail vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8
+ ad=2.32 as=2.32 pd=20.64 ps=20.64
xmtn sn vtail vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8
+ ad=2.32 as=2.32 pd=20.64 ps=20.64

* input pair, gm near 1.9 mS at 160 uA each
* lvt, because the IF common mode less a regular pair's V_GS left the tails
* 20 mV above V_DSAT at ss_hot
xmip out_n in_p sp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmin out_p in_n sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* degeneration, about 1 kohm between the sources
* In test mode the IF carries an offset that the switch balance sets. An
* undegenerated pair compressed under it by up to 3.4 dB at ss_cold;
* gm Rs / 2 near 1 doubles the linear range.
xrs sp sn vss sky130_fd_pr__res_high_po w=1.41 l=3.7

* loads, about 3 kohm each, 0.48 V drop
xrdp vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xrdn vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=11.2
.ends bb_amp
