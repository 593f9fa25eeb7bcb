6 dB pi pad (power ratio 4) between 50 ohm terminations, noise at 105 C
.param tcorner=105

vin src 0 dc 0 ac 1
* Instance temp= does not set a resistor's noise temperature in ngspice 45, so
* the source is brought to 290 K (16.85 C) with dtemp instead.
rs src in 50 dtemp={16.85-tcorner}
r1 in 0 150
r2 in out 37.5
r3 out 0 150
rl out 0 50

.temp {tcorner}

.control
set wr_singlescale
set wr_vecnames
noise v(out) vin lin 1 2.44e9 2.44e9 1
setplot noise1
wrdata noise.txt all
.endc
.end
