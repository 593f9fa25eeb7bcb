goalband_frontend model parameters of the baseband amplifier, unloaded
* Run by frontend_measure.model_bench, which sets if_cm, the mixers' IF common
* mode that the front deck found.
vdd vdd 0 {vdd}
ibias 0 ibias 100u
vx x 0 dc 0.6
vsw vsw 0 dc 0.6
rpd pd 0 1k
xbias ibias vg_lna vg_p vtail x vsw mon 0 0 0 pd vdd 0 bias

* input about the IF common mode
vcm cm 0 dc {if_cm}
vdiff d 0 dc 0 ac 1
bp inp 0 v = v(cm) + 0.5*v(d)
bn inn 0 v = v(cm) - 0.5*v(d)
xbb inp inn out_p out_n vtail vdd 0 bb_amp

* test current into the outputs, off for the gain runs
ioutp 0 out_p dc 0 ac 0
ioutn 0 out_n dc 0 ac 0

.control
save v(out_p) v(out_n)
set wr_singlescale
set wr_vecnames
op
let out_cm = (v(out_p) + v(out_n))/2
echo "op_out_cm = $&out_cm"

dc vdiff -1.0 1.0 0.01
let out_diff = v(out_p) - v(out_n)
wrdata baseband_dc.txt out_diff

* gain against the input common mode, 10 mV across the inputs
alter vdiff dc = 0.01
dc vcm 0.2 1.8 0.02
let out_diff = v(out_p) - v(out_n)
wrdata baseband_cm.txt out_diff
alter vdiff dc = 0

ac dec 10 1e6 1e10
let out_diff = v(out_p) - v(out_n)
wrdata baseband_gain.txt out_diff

alter @vdiff[acmag] = 0
alter @ioutp[acmag] = 0.5
alter @ioutn[acmag] = -0.5
ac dec 10 1e6 1e10
let out_diff = v(out_p) - v(out_n)
wrdata baseband_out.txt out_diff
.endc
.end
