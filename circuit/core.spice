* drawn core: LNA and the I and Q mixers
.subckt core rf x vg_lna vg_p vsw g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd vss
xlna rf x vg_lna vg_p vsw vdd vss lna
xmixi x g_ip g_in if_ip if_in vdd vss mixer
xmixq x g_qp g_qn if_qp if_qn vdd vss mixer

.ends core
