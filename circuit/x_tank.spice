* resonator at the mirror node x
.subckt x_tank x vss
* 10.5 nH tunes out about 400 fF at x near 2.44 GHz
xlx x mid inductor_q10 ind=10.5n
* DC block, 5 pF is below 15 ohm in band
xcb mid vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends x_tank
