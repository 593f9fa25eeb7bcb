* lo_mux on-resistance, off paths, power-down and LO pin load

* Supply and levels
vsup vdd 0 {vdd}
vlev lev 0 1.0
vmid mid 0 2.0
* opp mirrors lev about 1.0 V, so the disabled paths in the off checks see up
* to 1.2 V at the ends of the sweep, with one side at 1.6 V.
eopp opp mid lev 0 -1

* Mission, on-resistance
* Each switch gate takes 20 uA through its path, and the drop gives R_on.
rmip lev m_lo_ip 50
rmin lev m_lo_in 50
rmqp lev m_lo_qp 50
rmqn lev m_lo_qn 50
xmis m_lo_ip m_lo_in m_lo_qp m_lo_qn m_g_ip m_g_in m_g_qp m_g_qn vdd 0 0 0 m_vcm vdd 0 lo_mux
cmip m_g_ip 0 40f
cmin m_g_in 0 40f
cmqp m_g_qp 0 40f
cmqn m_g_qn 0 40f
imip 0 m_g_ip 20u
imin 0 m_g_in 20u
imqp 0 m_g_qp 20u
imqn 0 m_g_qn 20u

* Mission, off paths
* Every disabled path ends on lo_ip, so the lo_ip meter carries all their leakage.
vaoip lev ao_src 0
raoip ao_src o_lo_ip 50
raoin opp o_lo_in 50
raoqp opp o_lo_qp 50
raoqn opp o_lo_qn 50
xmoff o_lo_ip o_lo_in o_lo_qp o_lo_qn o_g_ip o_g_in o_g_qp o_g_qn vdd 0 0 0 o_vcm vdd 0 lo_mux
coip o_g_ip 0 40f
coin o_g_in 0 40f
coqp o_g_qp 0 40f
coqn o_g_qn 0 40f

* Test-LO I
* The clamp currents add up to zero, so none flows in the filter resistor and
* vcm_lo stays at the tone level. The disabled LO pins sit at opp.
rip lev i_lo_ip 50
vaiin opp ai_in 0
vaiqp opp ai_qp 0
vaiqn opp ai_qn 0
riin ai_in i_lo_in 50
riqp ai_qp i_lo_qp 50
riqn ai_qn i_lo_qn 50
xti i_lo_ip i_lo_in i_lo_qp i_lo_qn i_g_ip i_g_in i_g_qp i_g_qn 0 vdd 0 0 i_vcm vdd 0 lo_mux
ciip i_g_ip 0 40f
ciin i_g_in 0 40f
ciqp i_g_qp 0 40f
ciqn i_g_qn 0 40f
iiip 0 i_g_ip 20u
iiin 0 i_g_in 20u
iiqn 0 i_g_qn 20u
iiqp i_g_qp 0 40u

* Test-LO Q
rqip lev q_lo_ip 50
vaqin opp aq_in 0
vaqqp opp aq_qp 0
vaqqn opp aq_qn 0
rqin aq_in q_lo_in 50
rqqp aq_qp q_lo_qp 50
rqqn aq_qn q_lo_qn 50
xtq q_lo_ip q_lo_in q_lo_qp q_lo_qn q_g_ip q_g_in q_g_qp q_g_qn 0 0 vdd 0 q_vcm vdd 0 lo_mux
cqip q_g_ip 0 40f
cqin q_g_in 0 40f
cqqp q_g_qp 0 40f
cqqn q_g_qn 0 40f
iqqp 0 q_g_qp 20u
iqip 0 q_g_ip 20u
iqin 0 q_g_in 20u
iqqn q_g_qn 0 40u

* Mission, load on lo_ip at the LO
vcl cl_src 0 dc 1.0 ac 1
vacl cl_src l_lo_ip 0
vone one 0 1.0
rlin one l_lo_in 50
rlqp one l_lo_qp 50
rlqn one l_lo_qn 50
xload l_lo_ip l_lo_in l_lo_qp l_lo_qn l_g_ip l_g_in l_g_qp l_g_qn vdd 0 0 0 l_vcm vdd 0 lo_mux
clip l_g_ip 0 40f
clin l_g_in 0 40f
clqp l_g_qp 0 40f
clqn l_g_qn 0 40f

* Power-down over mission and over test-LO Q
rpip lev p_lo_ip 50
rpin lev p_lo_in 50
rpqp lev p_lo_qp 50
rpqn lev p_lo_qn 50
xpdm p_lo_ip p_lo_in p_lo_qp p_lo_qn p_g_ip p_g_in p_g_qp p_g_qn vdd 0 0 vdd p_vcm vdd 0 lo_mux
cpip p_g_ip 0 40f
cpin p_g_in 0 40f
cpqp p_g_qp 0 40f
cpqn p_g_qn 0 40f
rsip lev s_lo_ip 50
rsin lev s_lo_in 50
rsqp lev s_lo_qp 50
rsqn lev s_lo_qn 50
xpdq s_lo_ip s_lo_in s_lo_qp s_lo_qn s_g_ip s_g_in s_g_qp s_g_qn 0 0 vdd vdd s_vcm vdd 0 lo_mux
csip s_g_ip 0 40f
csin s_g_in 0 40f
csqp s_g_qp 0 40f
csqn s_g_qn 0 40f

.control
set num_threads=1

* LO pin capacitance and loss to the switch gate
ac lin 1 2.44g 2.44g
let c_lo_ff = imag(i(vacl)) / (2 * pi * 2.44e9) * 1e15
let loss_db = -db(v(l_g_ip) / v(l_lo_ip))
let ac_points = length(frequency)
set ac_plot = $curplot

dc vlev 0.4 1.6 0.02

* On-resistance of every enabled path
let r_m = 0
foreach path ip in qp qn
  let r = vecmax((v(m_g_$path) - v(m_lo_$path)) / 20u)
  if r gt r_m
    let r_m = r
  end
end

let r_i = vecmax((v(i_g_ip) - v(i_lo_ip)) / 20u)
foreach path qn in
  let r = vecmax((v(i_g_$path) - v(xti.vcm_lo)) / 20u)
  if r gt r_i
    let r_i = r
  end
end
let r = vecmax((v(xti.vcm_lo) - v(i_g_qp)) / 40u)
if r gt r_i
  let r_i = r
end

let r_q = vecmax((v(q_g_qp) - v(q_lo_ip)) / 20u)
foreach path ip in
  let r = vecmax((v(q_g_$path) - v(xtq.vcm_lo)) / 20u)
  if r gt r_q
    let r_q = r
  end
end
let r = vecmax((v(xtq.vcm_lo) - v(q_g_qn)) / 40u)
if r gt r_q
  let r_q = r
end

let r_all = r_m
if r_i gt r_all
  let r_all = r_i
end
if r_q gt r_all
  let r_all = r_q
end

* Disabled paths, leakage in nA
let leak_na = 0
foreach meter vaoip vaiin vaiqp vaiqn vaqin vaqqp vaqqn
  let leak = vecmax(abs(i($meter))) * 1e9
  if leak gt leak_na
    let leak_na = leak
  end
end

* Power-down, highest switch gate in mV
let pd_mv = 0
foreach node p_g_ip p_g_in p_g_qp p_g_qn s_g_ip s_g_in s_g_qp s_g_qn
  let level = vecmax(abs(v($node))) * 1e3
  if level gt pd_mv
    let pd_mv = level
  end
end

* Mode checks
* A disabled path may pass 10 uA at 1.2 V (120 kohm, some 300 times R_on) and a
* powered-down switch gate may sit 50 mV above vss, far below any threshold.
let failures = (leak_na gt 1e4) + (pd_mv gt 50)

* Results
let points = length(v(lev))
let c_lo_ff = {$ac_plot}.c_lo_ff
let loss_db = {$ac_plot}.loss_db
let ac_points = {$ac_plot}.ac_points
* A sweep that stopped early or a figure out of range leaves every figure out.
let valid = (points eq 61) & (ac_points eq 1) & (r_all gt 0) & (r_all lt 1e5)
let valid = valid & (c_lo_ff gt 0) & (c_lo_ff lt 1e4) & (loss_db gt 0)
if valid
  echo "r_on_mission_ohm = $&r_m"
  echo "r_on_test_i_ohm = $&r_i"
  echo "r_on_test_q_ohm = $&r_q"
  echo "r_on_max_ohm = $&r_all"
  echo "off_leak_max_na = $&leak_na"
  echo "pd_gate_max_mv = $&pd_mv"
  echo "mode_check_failures = $&failures"
  echo "lo_pin_cap_ff = $&c_lo_ff"
  echo "lo_loss_db = $&loss_db"
else
  echo "lo_mux: sweep incomplete or results out of range"
end
.endc

.end
