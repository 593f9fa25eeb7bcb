* common-gate LNA with current-mirror output
.subckt lna rf x vg_lna vg_p vdd vss

* input device
* gm + gmb near 50 mS at 3.5 mA (Zin about 20 ohm before the tank); the large
* signal current into x keeps the mirror's noise small against the source
xm1 x vg_lna rf vss sky130_fd_pr__nfet_01v8 w=240 l=0.18 nf=24
+ ad=34.8 as=37.7 pd=247 ps=267.5
* gate bypass, 2 pF keeps the gate an AC ground well below the band
xcg1 vg_lna vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* degenerated PMOS source for IB = ID1 + ID2
* lvt and wide, so V_SG stays under 0.85 V at ss_cold and the replica's NMOS
* sink keeps its compliance; L 0.35, because at L 0.5 the gate capacitance
* shunts Rp at 2.44 GHz and MP's own noise comes through
xmp x vg_p sp vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=64
+ ad=46.4 as=47.85 pd=338.6 ps=349.2
* Rp about 125 ohm, 0.4 V at IB, four 500 ohm units in parallel
xrp1 vdd sp vss sky130_fd_pr__res_high_po_2p85 l=3.13
xrp2 vdd sp vss sky130_fd_pr__res_high_po_2p85 l=3.13
xrp3 vdd sp vss sky130_fd_pr__res_high_po_2p85 l=3.13
xrp4 vdd sp vss sky130_fd_pr__res_high_po_2p85 l=3.13
* gate bypass against vdd, so the bias line adds no noise in band
xcgp vg_p vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* mirror diode, same device as M3I and M3Q
* weak inversion at ID2 near 80 uA, low gm for low mirror noise, x near 0.58 V
xm2 x x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
.ends lna
