* resonator at the mirror node x
.subckt x_tank x vss
* 9 nH tunes out about 470 fF at x near 2.44 GHz, as the extracted core has it
xlx x mid inductor_q10 ind=9n
* DC block, 5 pF is below 15 ohm in band
xcb mid vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends x_tank
