saturation margins: ngspice's vds and vdsat of nfets and pfets drawn either way round
* sky130A is a link to the PDK placed beside this deck by the test.
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.8

* nfet, 1.0 V across at V_GS 0.8 V, and the same channel reversed
vnd nd 0 1.2
vng ng 0 1.0
vns ns 0 0.2
xnf nd ng ns 0 sky130_fd_pr__nfet_01v8 w=4 l=4
xnr ns ng nd 0 sky130_fd_pr__nfet_01v8 w=4 l=4

* pfet, 1.2 V across at V_SG 1.4 V, and the same channel reversed
vps ps 0 1.6
vpg pg 0 0.2
vpd pd 0 0.4
xpf pd pg ps vdd sky130_fd_pr__pfet_01v8 w=4 l=4
xpr ps pg pd vdd sky130_fd_pr__pfet_01v8 w=4 l=4

* nfet in triode, 50 mV across at V_GS 1.6 V
vtd td 0 0.25
xnt td vdd ns 0 sky130_fd_pr__nfet_01v8 w=4 l=4

.control
op
print @m.xnf.msky130_fd_pr__nfet_01v8[vds] @m.xnf.msky130_fd_pr__nfet_01v8[vdsat] @m.xnf.msky130_fd_pr__nfet_01v8[vth] @m.xnf.msky130_fd_pr__nfet_01v8[id]
print @m.xnr.msky130_fd_pr__nfet_01v8[vds] @m.xnr.msky130_fd_pr__nfet_01v8[vdsat] @m.xnr.msky130_fd_pr__nfet_01v8[id]
print @m.xpf.msky130_fd_pr__pfet_01v8[vds] @m.xpf.msky130_fd_pr__pfet_01v8[vdsat] @m.xpf.msky130_fd_pr__pfet_01v8[vth] @m.xpf.msky130_fd_pr__pfet_01v8[id]
print @m.xpr.msky130_fd_pr__pfet_01v8[vds] @m.xpr.msky130_fd_pr__pfet_01v8[vdsat] @m.xpr.msky130_fd_pr__pfet_01v8[id]
print @m.xnt.msky130_fd_pr__nfet_01v8[vds] @m.xnt.msky130_fd_pr__nfet_01v8[vdsat] @m.xnt.msky130_fd_pr__nfet_01v8[id]
print i(vnd) i(vps)
.endc
.end
