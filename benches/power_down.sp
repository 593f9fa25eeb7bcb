goalband_frontend power-down current from vdd, with the LO pins static at their common mode
.include benches/receiver.spice
.include benches/mission_lo.spice

vsrc src 0 dc 0

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* pd asserted from the operating point on, LO pins held at 1.0 V
alter vpd dc = $&supply
alter vlo_mission dc = 0
save i(vdd) v(tip) v(lo_ip) v(tin) v(lo_in) v(tqp) v(lo_qp) v(tqn) v(lo_qn)

* The currents are idle, so a coarse step serves. The record starts from the
* operating point and only confirms it.
tran 2n 400n 0 2n
let idd = -i(vdd)
let i_lo_ip = (v(tip) - v(lo_ip)) / 50
let i_lo_in = (v(tin) - v(lo_in)) / 50
let i_lo_qp = (v(tqp) - v(lo_qp)) / 50
let i_lo_qn = (v(tqn) - v(lo_qn)) / 50
wrdata power_down.txt idd i_lo_ip i_lo_in i_lo_qp i_lo_qn
echo "supply $&supply V"
.endc
.end
