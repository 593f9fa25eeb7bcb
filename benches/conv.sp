goalband_frontend conversion gain in mission, test-LO I and test-LO Q
.include benches/receiver.spice
.include benches/mission_lo.spice

* antenna: 2.45 GHz, 2 mV EMF from 50 ohm
vsrc src 0 dc 0 sin(0 2m 2.45e9)

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
save v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)

* 35 points per RF cycle, checked once against 70
tran 11.7p 130n 0 11.7p
wrdata conv_mission.txt v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)

* test-LO I: one 0.6 V tone on lo_ip, the other pins held at 1.0 V; the last
* 130 ns are kept, and the post script fits the last IF cycle
alter vlo_mission dc = 0
alter vlo_tone dc = 1
alter vmission dc = 0
alter vtest_i dc = $&supply
tran 11.7p 230n 100n 11.7p
wrdata conv_test_i.txt v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)

* test-LO Q
alter vtest_i dc = 0
alter vtest_q dc = $&supply
tran 11.7p 230n 100n 11.7p
wrdata conv_test_q.txt v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
