* lo_mux on-resistance, off paths, power-down, LO pin load and device stress with the LO running

vsup vdd 0 {vdd}

* Levels
vlev lev 0 1.0
vmid mid 0 2.0
* opp mirrors lev about 1.0 V, so the disabled paths in the off checks see up
* to 1.2 V at the ends of the sweep, with one side at 1.6 V.
eopp opp mid lev 0 -1

* Static fixture
* One lo_mux takes the static checks in turn, so that the transients below
* carry only one copy beside the one under the LO. Each LO pin has a branch
* from lev and one from opp, each with a meter, and a check opens the branch
* that it does not use. The lev meter on lo_ip also drives the AC check. Its
* own supply meters the power-down current.
vsups s_vdd 0 {vdd}
xdut s_lo_ip s_lo_in s_lo_qp s_lo_qn s_g_ip s_g_in s_g_qp s_g_qn s_mission s_test_i s_test_q s_pd s_vcm s_vdd 0 lo_mux
vsmission s_mission 0 0
vstest_i s_test_i 0 0
vstest_q s_test_q 0 0
vspd s_pd 0 0
vlip ll_ip lev dc 0 ac 1
vlin ll_in lev 0
vlqp ll_qp lev 0
vlqn ll_qn lev 0
rlip ll_ip s_lo_ip 50
rlin ll_in s_lo_in 50
rlqp ll_qp s_lo_qp 50
rlqn ll_qn s_lo_qn 50
voip lo_ip_opp opp 0
voin lo_in_opp opp 0
voqp lo_qp_opp opp 0
voqn lo_qn_opp opp 0
roip lo_ip_opp s_lo_ip 1e12
roin lo_in_opp s_lo_in 1e12
roqp lo_qp_opp s_lo_qp 1e12
roqn lo_qn_opp s_lo_qn 1e12
csip s_g_ip 0 40f
csin s_g_in 0 40f
csqp s_g_qp 0 40f
csqn s_g_qn 0 40f
* Test currents into the switch gates
isip 0 s_g_ip 0
isin 0 s_g_in 0
isqp 0 s_g_qp 0
isqn 0 s_g_qn 0

* LO fixture
* The LO of mission_lo.spice, with each pulse in series with a step that
* holds the pin at the 1.0 V common mode at the operating point and leaves
* within the first edge. From the pulses' own low start, the switch wells
* would drift for some 100 ns. Test modes set the steps to 0.
vmip mip 0 pulse(0.6 1.4 0 40p 40p 164.918p 409.836p)
vmin min 0 pulse(0.6 1.4 204.918p 40p 40p 164.918p 409.836p)
vmqp mqp 0 pulse(0.6 1.4 102.459p 40p 40p 164.918p 409.836p)
vmqn mqn 0 pulse(0.6 1.4 307.377p 40p 40p 164.918p 409.836p)
vcip cip mip pulse(0.4 0 0 40p 40p 1 2)
vcin cin min pulse(0.4 0 0 40p 40p 1 2)
vcqp cqp mqp pulse(0.4 0 0 40p 40p 1 2)
vcqn cqn mqn pulse(0.4 0 0 40p 40p 1 2)
vtip tip cip sin(0 0 2.44e9)
rtip tip lo_ip 50
rtin cin lo_in 50
rtqp cqp lo_qp 50
rtqn cqn lo_qn 50
* The fixture sits in power-down through the static sweeps. Its enabled
* switches carry no current, and at ss_hot ngspice needs hundreds of
* iterations at every sweep point to settle them.
vmission mission_s 0 dc {vdd}
vtest_i test_i_s 0 dc 0
vtest_q test_q_s 0 dc 0
vpd pd_s 0 dc {vdd}
rmission mission_s mission 1k
rtest_i test_i_s test_i 1k
rtest_q test_q_s test_q 1k
rpd pd_s pd 1k
xlomux lo_ip lo_in lo_qp lo_qn g_ip g_in g_qp g_qn mission test_i test_q pd vcm_lo vdd 0 lo_mux

* Switch gates loaded as in the receiver
* Each carries a mixer switch and its 150 fF MIM to the common source, which
* moves in test mode. The diode is a copy of M2 at ID2.
ix 0 x 80u
xm2 x x 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmixi x g_ip g_in if_ip if_in vdd 0 mixer
xmixq x g_qp g_qn if_qp if_qn vdd 0 mixer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vsup[dc]

* Figures and scratch values live in the constant plot, so that every sweep sees them.
foreach name swept leak_na pd_mv r_m r_i r_q r_all r leak level c_lo_ff loss_db ac_points pd_points valid
  let $name = 0
end

* LO pin capacitance and loss to the switch gate, mission
* The lo_ip pin sits on the AC source, the other pins at 1.0 V (opp) through 50 ohm.
alter vsmission dc = $&supply
alter rlip = 1m
foreach pin in qp qn
  alter rl$pin = 1e12
  alter ro$pin = 50
end
ac lin 1 2.44g 2.44g
let c_lo_ff = -imag(i(vlip)) / (2 * pi * 2.44e9) * 1e15
let loss_db = -db(v(s_g_ip) / v(s_lo_ip))
let ac_points = length(frequency)

* Mission, on-resistance
* Each switch gate takes 20 uA through its path, and the drop gives R_on.
alter rlip = 50
foreach pin in qp qn
  alter rl$pin = 50
  alter ro$pin = 1e12
end
foreach pin ip in qp qn
  alter is$pin dc = 20u
end
dc vlev 0.4 1.6 0.02
let swept = swept + (length(v(lev)) eq 61)
let r_m = 0
foreach pin ip in qp qn
  let r = vecmax((v(s_g_$pin) - v(s_lo_$pin)) / 20u)
  if r gt r_m
    let r_m = r
  end
end

* Mission, off paths
* Every disabled path ends on lo_ip, so the lo_ip meter carries all their
* leakage. It also carries the replica divider's 2 Mohm, 0.8 uA at 1.6 V.
foreach pin in qp qn
  alter rl$pin = 1e12
  alter ro$pin = 50
end
foreach pin ip in qp qn
  alter is$pin dc = 0
end
dc vlev 0.4 1.6 0.02
let swept = swept + (length(v(lev)) eq 61)
let leak = vecmax(abs(i(vlip))) * 1e9
if leak gt leak_na
  let leak_na = leak
end

* Test-LO I
* The clamp currents add up to zero, so none flows in the filter resistor and
* vcm_lo stays at the tone level. The disabled LO pins sit at opp.
alter vsmission dc = 0
alter vstest_i dc = $&supply
alter isip dc = 20u
alter isin dc = 20u
alter isqn dc = 20u
alter isqp dc = -40u
dc vlev 0.4 1.6 0.02
let swept = swept + (length(v(lev)) eq 61)
let r_i = vecmax((v(s_g_ip) - v(s_lo_ip)) / 20u)
foreach pin qn in
  let r = vecmax((v(s_g_$pin) - v(xdut.vcm)) / 20u)
  if r gt r_i
    let r_i = r
  end
end
let r = vecmax((v(xdut.vcm) - v(s_g_qp)) / 40u)
if r gt r_i
  let r_i = r
end
foreach pin in qp qn
  let leak = vecmax(abs(i(vo$pin))) * 1e9
  if leak gt leak_na
    let leak_na = leak
  end
end

* Test-LO Q
alter vstest_i dc = 0
alter vstest_q dc = $&supply
alter isqp dc = 20u
alter isqn dc = -40u
dc vlev 0.4 1.6 0.02
let swept = swept + (length(v(lev)) eq 61)
let r_q = vecmax((v(s_g_qp) - v(s_lo_ip)) / 20u)
foreach pin ip in
  let r = vecmax((v(s_g_$pin) - v(xdut.vcm)) / 20u)
  if r gt r_q
    let r_q = r
  end
end
let r = vecmax((v(xdut.vcm) - v(s_g_qn)) / 40u)
if r gt r_q
  let r_q = r
end
foreach pin in qp qn
  let leak = vecmax(abs(i(vo$pin))) * 1e9
  if leak gt leak_na
    let leak_na = leak
  end
end

* Power-down over test-LO Q, then over mission
* Every LO pin sits at lev, and the highest switch gate is kept in mV. With
* every pin at 1.0 V, the supply and pin currents go to lo_mux_pd_*.txt for
* lo_mux_post.py.
foreach pin in qp qn
  alter rl$pin = 50
  alter ro$pin = 1e12
end
foreach pin ip in qp qn
  alter is$pin dc = 0
end
alter vspd dc = $&supply
dc vlev 0.4 1.6 0.02
let swept = swept + (length(v(lev)) eq 61)
foreach pin ip in qp qn
  let level = vecmax(abs(v(s_g_$pin))) * 1e3
  if level gt pd_mv
    let pd_mv = level
  end
end
dc vlev 1.0 1.0 0.02
if length(v(lev)) eq 1
  let pd_points = pd_points + 1
  wrdata lo_mux_pd_test_q.txt i(vsups) i(vlip) i(vlin) i(vlqp) i(vlqn)
end
alter vstest_q dc = 0
alter vsmission dc = $&supply
dc vlev 0.4 1.6 0.02
let swept = swept + (length(v(lev)) eq 61)
foreach pin ip in qp qn
  let level = vecmax(abs(v(s_g_$pin))) * 1e3
  if level gt pd_mv
    let pd_mv = level
  end
end
dc vlev 1.0 1.0 0.02
if length(v(lev)) eq 1
  let pd_points = pd_points + 1
  wrdata lo_mux_pd_mission.txt i(vsups) i(vlip) i(vlin) i(vlqp) i(vlqn)
end

let r_all = r_m
if r_i gt r_all
  let r_all = r_i
end
if r_q gt r_all
  let r_all = r_q
end

* Results
* A sweep that stopped early or a figure out of range leaves every figure out.
let valid = (swept eq 6) & (pd_points eq 2) & (ac_points eq 1) & (r_all gt 0) & (r_all lt 1e5)
let valid = valid & (c_lo_ff gt 0) & (c_lo_ff lt 1e4) & (loss_db gt 0)
if valid
  echo "r_on_mission_ohm = $&r_m"
  echo "r_on_test_i_ohm = $&r_i"
  echo "r_on_test_q_ohm = $&r_q"
  echo "r_on_max_ohm = $&r_all"
  echo "off_leak_max_na = $&leak_na"
  echo "pd_gate_max_mv = $&pd_mv"
  echo "lo_pin_cap_ff = $&c_lo_ff"
  echo "lo_loss_db = $&loss_db"
else
  echo "lo_mux: sweep incomplete or results out of range"
end

* LO running
* Each mode starts from its own operating point and settles within 2 ns. The
* last 5 ns of 8 ns (some 12 LO cycles) are written for lo_mux_post.py.
alter vpd dc = 0
tran 10p 8n 3n 10p
wrdata lo_mux_mission.txt all

* test-LO I: one 0.6 V tone on lo_ip, the other pins held at 1.0 V
alter @vmip[pulse] = [ 1.0 1.0 0 40p 40p 164.918p 409.836p ]
alter @vmin[pulse] = [ 1.0 1.0 0 40p 40p 164.918p 409.836p ]
alter @vmqp[pulse] = [ 1.0 1.0 0 40p 40p 164.918p 409.836p ]
alter @vmqn[pulse] = [ 1.0 1.0 0 40p 40p 164.918p 409.836p ]
alter @vcip[pulse] = [ 0 0 0 40p 40p 1 2 ]
alter @vcin[pulse] = [ 0 0 0 40p 40p 1 2 ]
alter @vcqp[pulse] = [ 0 0 0 40p 40p 1 2 ]
alter @vcqn[pulse] = [ 0 0 0 40p 40p 1 2 ]
alter @vtip[sin] = [ 0 0.6 2.44e9 ]
alter vmission dc = 0
alter vtest_i dc = $&supply
tran 10p 8n 3n 10p
wrdata lo_mux_test_i.txt all

* test-LO Q
alter vtest_i dc = 0
alter vtest_q dc = $&supply
tran 10p 8n 3n 10p
wrdata lo_mux_test_q.txt all
.endc

.end
