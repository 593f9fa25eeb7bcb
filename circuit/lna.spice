* common-gate LNA with current-mirror output
.subckt lna rf x vg_lna vg_p vsw vdd vss

* input device
* gm + gmb near 43 mS at 2.6 mA (35 mS at ss_hot); past the 20 mS of a match,
* the extra signal current into x buys noise against the mirror at some cost in S11
xm1 x vg_lna rf vss sky130_fd_pr__nfet_01v8 w=240 l=0.18 nf=24
+ ad=34.8 as=37.7 pd=247 ps=267.5
* gate bypass, 6 pF; 2 pF left 18 % of the source swing on the gate and cost 0.4 dB of NF
xcg1 vg_lna vss sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8

* degenerated PMOS source for IB = ID1 + ID2, about 2.7 mA
* lvt at minimum L, so V_SG stays near 0.85 V at ss_cold; 40 fingers of 5 um run
* at a higher current density than a wider device, and drain less conductance
* and capacitance onto x
xmp x vg_p sp vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40
+ ad=29 as=30.45 pd=211.6 ps=222.18
* Rp 167 ohm, 0.44 V at IB, five 833 ohm units in parallel; the replica has two in series
xrp1 vdd sp vss sky130_fd_pr__res_high_po_2p85 l=6.05
xrp2 vdd sp vss sky130_fd_pr__res_high_po_2p85 l=6.05
xrp3 vdd sp vss sky130_fd_pr__res_high_po_2p85 l=6.05
xrp4 vdd sp vss sky130_fd_pr__res_high_po_2p85 l=6.05
xrp5 vdd sp vss sky130_fd_pr__res_high_po_2p85 l=6.05
* gate bypass against vdd, so the bias line adds no noise in band
xcgp vg_p vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* mirror diode, same device as M3I and M3Q
* L 0.35 against drain-induced barrier lowering; weak inversion at ID2 near 80 uA
xm2 dm2 x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
* replica of a switch pair above M2, its gate a step below the LO common mode
* It holds M2's drain near where the switches hold M3's. In weak inversion a
* 0.3 V difference alone cost 13 % of ID3. The gate (vsw) sits at 0.95 of the
* LO common mode, because at ff_hot x is only 0.5 V and at 1.0 V the replica
* kept 15 mV of V_DS - V_DSAT there. A quarter-width replica gave the same
* headroom but held M2's current below about 0.4 mA on large inputs.
xmc x vsw dm2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74


* damper at x
* Drain-to-source strip coupling in the drawn M1 (about 47 fF) and MP (33 fF)
* put Rollett K below 1 from 7 to 10 GHz, where x is almost lossless. The RC
* adds loss there and little at 2.44 GHz, for about 0.5 dB of NF at ss_hot.
xrd x xd vss sky130_fd_pr__res_high_po_2p85 l=2.25
xcd xd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends lna
