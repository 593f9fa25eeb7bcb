reversed finger: ngspice's [id] of a channel drawn the other way round
* sky130A is a link to the PDK placed beside this deck by the test.
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.0
vg g 0 0.8
vfwd vdd dfwd 0
vrev vdd drev 0
xfwd dfwd g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
xrev 0 g drev 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.control
op
echo "forward_branch = $&i(vfwd)"
echo "reversed_branch = $&i(vrev)"
echo "forward_id = $&@m.xfwd.msky130_fd_pr__nfet_01v8_lvt[id]"
echo "reversed_id = $&@m.xrev.msky130_fd_pr__nfet_01v8_lvt[id]"
.endc
.end
