goalband_frontend model comparison, the receiver on transistors in mission mode
.include benches/receiver.spice
.include benches/mission_lo.spice

* antenna: 2.45 GHz from 50 ohm, EMF set by the model bench
vsrc src 0 dc 0 sin(0 {rf_emf} 2.45e9)

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)
tran 11.7p 130n 0 11.7p
wrdata receiver.txt v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
