* mission-mode LO and static control levels; conv switches the LO to the test
* tone with the lo_mission and lo_tone levels
vlo_mission lo_mission 0 dc 1
vlo_tone lo_tone 0 dc 0
.include benches/lo_sources.spice

* static control levels, mission mode
vmission mission_s 0 dc {vdd}
vtest_i test_i_s 0 dc 0
vtest_q test_q_s 0 dc 0
rmission mission_s mission 1k
rtest_i test_i_s test_i 1k
rtest_q test_q_s test_q 1k
vpd pd_s 0 dc 0
rpd pd_s pd 1k

xlomux lo_ip lo_in lo_qp lo_qn g_ip g_in g_qp g_qn mission test_i test_q pd vsw vdd 0 lo_mux
