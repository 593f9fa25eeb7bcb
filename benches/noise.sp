goalband_frontend noise, antenna to the M3I drain current at 2.44 GHz
* early form: LNA, x tank and the I mixer, with a bias fixture in place of the bias block
.include circuit/inductor_q10.spice
.include circuit/x_tank.spice

* antenna, pad and source inductor
vsrc src 0 dc 0 ac 1
rs src rf_in 50
cpad rf_in 0 300f
xls rf_in 0 inductor_q10 ind=8.3n

* bias fixture
vdd vdd 0 {vdd}
vgl gl 0 dc 0.7
rgl gl vg_lna 100k
iref vg_p 0 206u
xmpr vg_p vg_p spr vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=3 ad=2.175 as=2.9 pd=15.87 ps=21.16
xrr1 vdd r1 0 sky130_fd_pr__res_high_po w=2.85 l=1.63
xrr2 r1 r2 0 sky130_fd_pr__res_high_po w=2.85 l=1.63
xrr3 r2 r3 0 sky130_fd_pr__res_high_po w=2.85 l=1.63
xrr4 r3 r4 0 sky130_fd_pr__res_high_po w=2.85 l=1.63
xrr5 r4 r5 0 sky130_fd_pr__res_high_po w=2.85 l=1.63
xrr6 r5 r6 0 sky130_fd_pr__res_high_po w=2.85 l=1.63
xrr7 r6 r7 0 sky130_fd_pr__res_high_po w=2.85 l=1.63
xrr8 r7 spr 0 sky130_fd_pr__res_high_po w=2.85 l=1.63

* LNA, x tank and the I mixer with both LO gates at the common mode
xlna rf_in x vg_lna vg_p vdd 0 lna
xtank x 0 x_tank
vlo lo 0 1.0
xmixi x lo lo ifp ifn vdd 0 mixer

.control
set wr_singlescale
set wr_vecnames

* source resistor at 290 K whatever the corner
op
let tcircuit = @rs[temp]
alter rs dtemp = 16.85 - tcircuit

* fixture: vg_lna for ID2 = 80 uA
save all @m.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
dc vgl 0.3 1.4 0.002
let id2 = @m.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
meas dc vgl_set find v(gl) when id2=80u
if vgl_set = 0
  echo "bias fixture failed"
  quit 1
end
alter vgl dc = vgl_set
op
let id2_op = 1e6*@m.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let id3_op = @m.xmixi.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
echo "id2_ua = $&id2_op" 
echo "operating point: x $&v(x) V, vg_lna $&v(vg_lna) V, cs $&v(xmixi.cs) V, ID3 $&id3_op A"

noise v(xmixi.cs) vsrc lin 1 2.44e9 2.44e9 1
wrdata noise.txt all
.endc
.end
