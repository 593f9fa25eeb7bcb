* common-gate LNA with current-mirror output
.subckt lna rf x vg_lna vg_p vdd vss

* input device
* gm + gmb near 50 mS at 3.1 mA (Zin about 20 ohm before the tank); the large
* signal current into x keeps the mirror's noise small against the source
xm1 x vg_lna rf vss sky130_fd_pr__nfet_01v8 w=240 l=0.18 nf=24
+ ad=34.8 as=37.7 pd=247 ps=267.5
* gate bypass, 2 pF keeps the gate an AC ground well below the band
xcg1 vg_lna vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* degenerated PMOS source for IB = ID1 + ID2
* lvt and L 0.5: V_SD,sat near 0.45 V at ss_hot, low output conductance at x
xmp x vg_p sp vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=48
+ ad=34.8 as=36.25 pd=253.9 ps=264.5
* Rp about 165 ohm, 0.53 V at IB, two 2.85 um units in parallel
xrp1 vdd sp vss sky130_fd_pr__res_high_po w=2.85 l=1.63
xrp2 vdd sp vss sky130_fd_pr__res_high_po w=2.85 l=1.63
* gate bypass against vdd, so the bias line adds no noise in band
xcgp vg_p vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* mirror diode, same device as M3I and M3Q
* weak inversion at ID2 near 80 uA, low gm for low mirror noise, x near 0.58 V
xm2 x x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* wire loads, removed once drawn
cwx x vss 10f
cwrf rf vss 20f
.ends lna
