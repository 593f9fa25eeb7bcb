* quadrature LO at 2.44 GHz through 50 ohm, 0.4 V peak per side on 1.0 V, 40 ps edges
* Each pin has a pulse part for mission mode and, on lo_ip, a sine part for the
* test tone, so a deck can switch modes with alter. Q lags I by a quarter period.
* The start part holds every pin at 1.0 V for the operating point and goes to
* zero over the first edge. A start with the gates at 0.6 V left the switch
* replica above M2 off in the operating point, and the servo then took
* microseconds to reach the running bias.
vmip mip 0 pulse(0.6 1.4 0 40p 40p 164.918p 409.836p)
vsip sip mip pwl(0 0.4 40p 0)
vtip tip sip sin(0 0 2.44e9)
vmin min 0 pulse(0.6 1.4 204.918p 40p 40p 164.918p 409.836p)
vsin sin min pwl(0 0.4 40p 0)
vmqp mqp 0 pulse(0.6 1.4 102.459p 40p 40p 164.918p 409.836p)
vsqp sqp mqp pwl(0 0.4 40p 0)
vmqn mqn 0 pulse(0.6 1.4 307.377p 40p 40p 164.918p 409.836p)
vsqn sqn mqn pwl(0 0.4 40p 0)
rlip tip lo_ip 50
rlin sin lo_in 50
rlqp sqp lo_qp 50
rlqn sqn lo_qn 50

* static control levels, mission mode
vmission mission_s 0 dc {vdd}
vtest_i test_i_s 0 dc 0
vtest_q test_q_s 0 dc 0
rmission mission_s mission 1k
rtest_i test_i_s test_i 1k
rtest_q test_q_s test_q 1k
rpd pd 0 1k

xlomux lo_ip lo_in lo_qp lo_qn g_ip g_in g_qp g_qn mission test_i test_q pd vsw vdd 0 lo_mux
