* Test controller, RTL in co-simulation behind sky130 output buffers

.subckt test_ctrl clk rst_n sen sdi mission test_i test_q mon_x mon_g mon_t pd word_error vdd vss

* Input sensing
* One threshold only. With two, the bridge gives X between them and Icarus
* sees an extra edge on every slow transition.
A_in [%vd(clk vss) %vd(rst_n vss) %vd(sen vss) %vd(sdi vss)] [clk_d rst_n_d sen_d sdi_d] test_ctrl_in
.model test_ctrl_in adc_bridge(in_low=0.81 in_high=0.81 rise_delay=10p fall_delay=10p)

* Logic
* ngspice expands no variable in sim_args and lowers its case, so the path
* must be substituted, and kept lower case, before ngspice reads this line.
A_logic [clk_d rst_n_d sen_d sdi_d] [mission_d test_i_d test_q_d mon_x_d mon_g_d mon_t_d pd_d word_error_d] test_ctrl_logic
.model test_ctrl_logic d_cosim(simulation="ivlng" delay=300p sim_args=["$ROOT/build/cosim/test_ctrl_cosim.vvp"])

* Gate drive
A_out [mission_d test_i_d test_q_d mon_x_d mon_g_d mon_t_d pd_d word_error_d]
+ [%vd(mission_g vss) %vd(test_i_g vss) %vd(test_q_g vss) %vd(mon_x_g vss)
+ %vd(mon_g_g vss) %vd(mon_t_g vss) %vd(pd_g vss) %vd(word_error_g vss)] test_ctrl_out
* The gates are driven to the top of the supply range, so the first pfet is
* fully off at every corner and the buffers alone set the output swing.
.model test_ctrl_out dac_bridge(out_low=0 out_high=1.98 out_undef=0.99 t_rise=100p t_fall=100p)

* Output buffers
X_mission mission_g mission vdd vss test_ctrl_buffer
X_test_i test_i_g test_i vdd vss test_ctrl_buffer
X_test_q test_q_g test_q vdd vss test_ctrl_buffer
X_mon_x mon_x_g mon_x vdd vss test_ctrl_buffer
X_mon_g mon_g_g mon_g vdd vss test_ctrl_buffer
X_mon_t mon_t_g mon_t vdd vss test_ctrl_buffer
X_pd pd_g pd vdd vss test_ctrl_buffer
X_word_error word_error_g word_error vdd vss test_ctrl_buffer

.ends test_ctrl

.subckt test_ctrl_buffer in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends test_ctrl_buffer
