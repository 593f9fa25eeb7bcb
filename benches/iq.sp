goalband_frontend I and Q mission gains, run under mismatch
.include benches/receiver.spice
.include benches/mission_lo.spice

* antenna: 2.45 GHz, 2 mV EMF from 50 ohm
vsrc src 0 dc 0 sin(0 2m 2.45e9)

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)
tran 11.7p 130n 0 11.7p
wrdata iq_mission.txt v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
