goalband_frontend mirror ratio, M3I against M2 at 2.44 GHz and at DC
* Run through frontend_measure.probed_run, which sets id_m2, id_m3i, save_m2 and
* save_m3i from the devices it finds by their nets, because the transient must
* save their currents and the extracted core renumbers its devices.
.include benches/receiver.spice

* antenna: 2.44 GHz, 2 mV EMF from 50 ohm
vsrc src 0 dc 0 sin(0 2m 2.44e9)

* switch gates at the LO common mode through 50 ohm
vlo lo 0 dc 1.0
rlip lo g_ip 50
rlin lo g_in 50
rlqp lo g_qp 50
rlqn lo g_qn 50
.include benches/lo_common_mode.spice

rpd pd 0 1k

.control
set wr_singlescale
set wr_vecnames
save $save_m2 $save_m3i

* 35 points per RF cycle; the post script fits the last 40 cycles, after the tank has settled
tran 11.7p 30n 0 11.7p
let i_m2 = $id_m2
let i_m3i = $id_m3i
wrdata mirror.txt i_m2 i_m3i
.endc
.end
