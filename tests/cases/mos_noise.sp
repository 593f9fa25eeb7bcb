Common-source nfet stage, noise generators per device
* sky130A is a link to the PDK placed beside this deck by the test.
.lib sky130A/libs.tech/combined/sky130.lib.spice tt

.subckt stage in out
xm1 out in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends

vdd vdd 0 1.8
vin g 0 dc 0.7 ac 1
* Source at 290 K against the default 27 C.
rs g gin 50 dtemp=-10.15
xdut gin out stage
rl vdd out 2k

.control
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 1 1e6 1e9 1
setplot noise1
wrdata noise.txt all
.endc
.end
