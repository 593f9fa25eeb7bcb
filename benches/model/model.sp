goalband_frontend model comparison, the Verilog-A model on the receiver's stimulus
* The model bench and the sweeps give the parameters and the stimulus as .param
* lines, and the record's length as stop_time.
.include circuit/inductor_q10.spice

* mission-mode LO, the same sources as the receiver's
vlo_mission lo_mission 0 dc 1
vlo_tone lo_tone 0 dc 0
.include benches/lo_sources.spice

* antenna: the wanted 2.45 GHz tone and a blocker in series, from 50 ohm
rs src rf_in 50
cpad rf_in 0 300f
xls rf_in 0 inductor_q10
vsrc src blocker dc 0 sin(0 {rf_emf} 2.45e9)
vblocker blocker 0 dc 0 sin(0 {blocker_emf} {blocker_hz})

nfe rf_in lo_ip lo_in lo_qp lo_qn out_ip out_in out_qp out_qn frontend_model
.model frontend_model frontend g_in={g_in} c_in={c_in} g_drive={g_drive}
+ i_spec={i_spec} v_knee={v_knee} n_ut={n_ut} g_x={g_x} c_x={c_x} l_x={l_x}
+ h_i={h_i} h_q={h_q} g_cs_i={g_cs_i} g_cs_q={g_cs_q} g_cs_even_i={g_cs_even_i} g_cs_even_q={g_cs_even_q}
+ c_cs_i={c_cs_i} c_cs_q={c_cs_q} sw_spec_i={sw_spec_i} sw_spec_q={sw_spec_q}
+ sw_knee_i={sw_knee_i} sw_knee_q={sw_knee_q} sw_nut_i={sw_nut_i} sw_nut_q={sw_nut_q}
+ tau_lo={tau_lo} v_sw={v_sw} r_if={r_if} c_if={c_if}
+ g_bb={g_bb} i_lim={i_lim} r_out={r_out} c_out={c_out} v_out={v_out}
+ if_cm={if_cm} cm_half={cm_half} cm_width={cm_width}

rli out_ip out_in 10k
cli out_ip out_in 1p
rlq out_qp out_qn 10k
clq out_qp out_qn 1p

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)
* a quarter of the transistors' step, because the switching function turns within
* about 10 ps and a coarser step sampled its edges unevenly (I and Q 0.7 dB apart)
tran 2.925p $stop_time 0 2.925p
wrdata model.txt v(rf_in) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
