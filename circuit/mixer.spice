* single-balanced mixer fed by the LNA mirror
.subckt mixer x lo_p lo_n if_p if_n vdd vss

* transconductor, copy of the LNA diode for a 1:1 mirror
xm3 cs x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* switch pair
* lvt, so the common source sits near 0.4 V under a 1.0 V LO common mode;
* small, to keep the common-source capacitance low
xsp if_p lo_p cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xsn if_n lo_n cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* gate-to-source coupling, 150 fF each
* In test mode one gate carries the tone and the other sits at the LO common mode,
* so cs must follow half the tone. ID3 alone slews cs at about 1 V/ns against
* 9 V/ns of tone, the driven switch then carries most of ID3, and the IF offset
* (over 0.5 V without the caps) drives the baseband pair into compression. The
* caps drive cs with the gates' common mode, which is flat in mission mode.
* The value balances the two switches' average current against cs's own
* capacitance, 38 fF in the drawn core: the test-mode IF offset stays within
* 60 mV at the corners there, against up to 200 mV with 100 fF. The schematic
* alone, with less on cs, comes out overbalanced.
xcbp lo_p cs sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcbn lo_n cs sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

* loads, about 9.2 kohm, 0.36 V at ID3/2
xrlp vdd if_p vss sky130_fd_pr__res_high_po_0p69 l=18.5
xrln vdd if_n vss sky130_fd_pr__res_high_po_0p69 l=18.5

* LO ripple filter, pole near 70 MHz with RL
xcfp if_p vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcfn if_n vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
.ends mixer
