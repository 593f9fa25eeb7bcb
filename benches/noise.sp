goalband_frontend noise, antenna to the M3I drain current at 2.44 GHz, and the receiver DSB estimate
.include benches/receiver.spice

* antenna source
vsrc src 0 dc 0 ac 1

* LO gates through 50 ohm, at the common mode for the RF run
vlop lop 0 dc 1.0
vlon lon 0 dc 1.0
vlo lo 0 dc 1.0
.include benches/lo_common_mode.spice
rlip lop g_ip 50
rlin lon g_in 50
rlqp lop g_qp 50
rlqn lon g_qn 50

* test currents: into the I switch pair's common source, and differential at the I mixer outputs
icsi 0 xcore.xmixi.cs dc 0 ac 0
iifp 0 if_ip dc 0 ac 0
iifn if_in 0 dc 0 ac 0

rpd pd 0 1k

.control
set wr_singlescale
set wr_vecnames

* source resistor at 290 K whatever the corner
op
let tcircuit = @rs[temp]
alter rs dtemp = 16.85 - tcircuit
echo "operating point: x $&v(x) V, cs $&v(xcore.xmixi.cs) V"

* front end to the M3I drain current
noise v(xcore.xmixi.cs) vsrc lin 1 2.44e9 2.44e9 1
wrdata noise_rf.txt all

* the same across the band, for the datasheet's curve
noise v(xcore.xmixi.cs) vsrc lin 5 2.4e9 2.4835e9 1
setplot noise2
wrdata noise_band.txt all

* impedance at the common source, to turn its voltage into current
alter vsrc ac = 0
alter icsi ac = 1
ac lin 1 2.44e9 2.44e9
let z_cs = v(xcore.xmixi.cs)
wrdata z_cs.txt z_cs

* IF side, differential test current at the I mixer outputs
alter icsi ac = 0
alter iifp ac = 1
alter iifn ac = 1
ac lin 1 10e6 10e6
wrdata z_if.txt v(out_ip,out_in)
alter iifp ac = 0
alter iifn ac = 0
alter vsrc ac = 1
noise v(out_ip,out_in) vsrc lin 1 10e6 10e6 1
wrdata noise_if.txt all
.endc
.end
