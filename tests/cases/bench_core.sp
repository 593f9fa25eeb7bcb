bench that places the core once, for the netlist reader's tests
.include core_schematic.spice

vdd vdd 0 1.8
xcore rf_in x vg_lna vg_p g_ip g_in g_qp g_qn if_ip if_in if_qp if_qn vdd 0 core

.control
* xother a b core is a comment here, and control lines place nothing
op
.endc
.end
