* baseband amplifier, resistively loaded NMOS pair
.subckt bb_amp in_p in_n out_p out_n vtail vdd vss

* tail, 15 units of the bias mirror for 300 uA
xmt tail vtail vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=15
+ ad=4.64 as=4.64 pd=36.64 ps=36.64

* input pair, gm near 1.8 mS at 150 uA each
xmip out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmin out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* loads, 2 kohm each, 0.3 V drop
xrdp vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrdn vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=7.47
.ends bb_amp
