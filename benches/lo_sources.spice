* quadrature LO at 2.44 GHz through 50 ohm, 0.4 V peak per side on 1.0 V
* Each side is a tanh-shaped square wave, 32 ps from 10 to 90 % as a
* trapezoid with 40 ps edges. A smooth wave sets no breakpoints, where pulse
* sources took about 80 time points per LO cycle against the 35 of the step.
* v(lo_mission) scales the square waves and v(lo_tone) the 0.6 V test tone
* on lo_ip, so a bench switches modes with these two nodes. Q lags I by a
* quarter period.
* The start ramp holds every pin at 1.0 V for the operating point. A start
* with the gates at 0.6 V left the switch replica above M2 off there, and
* the servo then took microseconds to reach the running bias.
.param lo_w = {2*3.14159265359*2.44e9}
.param lo_sharp = 4.5
.func lo_square(delay) {min(time/40p, 1)*tanh(lo_sharp*sin(lo_w*(time - delay)))/tanh(lo_sharp)}
blip tip 0 v = 1.0 + 0.6*v(lo_tone)*sin(lo_w*time) + 0.4*v(lo_mission)*lo_square(20p)
blin tin 0 v = 1.0 - 0.4*v(lo_mission)*lo_square(20p)
blqp tqp 0 v = 1.0 + 0.4*v(lo_mission)*lo_square(122.459p)
blqn tqn 0 v = 1.0 - 0.4*v(lo_mission)*lo_square(122.459p)
rlip tip lo_ip 50
rlin tin lo_in 50
rlqp tqp lo_qp 50
rlqn tqn lo_qn 50
