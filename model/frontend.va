// Receive front end: LNA current through the 1:1 mirror, I and Q commutating
// mixers, IF poles and limiting baseband amplifiers
`include "constants.vams"
`include "disciplines.vams"

module frontend(rf_in, lo_ip, lo_in, lo_qp, lo_qn, out_ip, out_in, out_qp, out_qn);
  inout rf_in, lo_ip, lo_in, lo_qp, lo_qn, out_ip, out_in, out_qp, out_qn;
  electrical rf_in, lo_ip, lo_in, lo_qp, lo_qn, out_ip, out_in, out_qp, out_qn;
  electrical x, block, current_l, cs_i, cs_q, drop_ip, drop_in, drop_qp, drop_qn, gates_i, gates_q;

  // LNA input, gm1 + gmb1 in parallel with what remains of Cgs1 and Csb1
  parameter real g_in = 30m from (0:inf);
  parameter real c_in = 0 from [0:inf);
  // share of the input current that leaves M1's drain into node x
  parameter real g_drive = 30m from (0:inf);

  // node x: diode M2 as I = i_spec ln^2(1 + exp((V(x) - v_knee) / (2 n_ut))) about
  // its bias, its own capacitance, and the x tank behind its DC block
  parameter real i_spec = 80u from (0:inf);
  parameter real v_knee = 0 from (-inf:inf);
  parameter real n_ut = 35m from (0:inf);
  parameter real g_x = 1m from [0:inf);
  parameter real c_x = 500f from (0:inf);
  parameter real l_x = 9n from (0:inf);
  parameter real c_block = 5p from (0:inf);

  // mirror RF current gains and the common source of each switch pair, whose
  // current follows the same law as M2's in the source's drop, with g_cs at
  // the bias with one switch on and g_cs_even with both half on
  parameter real h_i = 1 from (0:inf);
  parameter real h_q = 1 from (0:inf);
  parameter real g_cs_i = 2m from (0:inf);
  parameter real g_cs_q = 2m from (0:inf);
  parameter real g_cs_even_i = 2m from (0:inf);
  parameter real g_cs_even_q = 2m from (0:inf);
  parameter real sw_spec_i = 80u from (0:inf);
  parameter real sw_spec_q = 80u from (0:inf);
  parameter real sw_knee_i = 0 from (-inf:inf);
  parameter real sw_knee_q = 0 from (-inf:inf);
  parameter real sw_nut_i = 35m from (0:inf);
  parameter real sw_nut_q = 35m from (0:inf);
  parameter real c_cs_i = 0 from [0:inf);
  parameter real c_cs_q = 0 from [0:inf);

  // switch pairs: the LO mux's RC to the gates, tanh of the gate difference, and the IF loads
  parameter real tau_lo = 0 from [0:inf);
  parameter real v_sw = 0.1 from (0:inf);
  parameter real r_if = 2k from (0:inf);
  parameter real c_if = 250f from [0:inf);

  // baseband pair: differential transconductance, current limit, loads
  parameter real g_bb = 1m from (0:inf);
  parameter real i_lim = 320u from (0:inf);
  parameter real r_out = 3k from (0:inf);
  parameter real c_out = 0 from [0:inf);
  parameter real v_out = 1.3;
  // the pair's tails lose their headroom as its input common mode falls,
  // if_cm being that common mode at the bias
  parameter real if_cm = 1.4;
  parameter real cm_half = 0.7;
  parameter real cm_width = 0.05 from (0:inf);

  // scale of the internal node that carries the tank inductor's current
  parameter real r_scale = 1k from (0:inf);

  real id2, i_m2, i_i, i_q, switch_i, switch_q, pair_i, pair_q;
  real if_i, if_q, common_i, common_q, tails_i, tails_q, out_i, out_q;

  analog function real diode;
    input v, i_spec, v_knee, n_ut;
    real v, i_spec, v_knee, n_ut, u, inversion;
    begin
      u = (v - v_knee) / (2 * n_ut);
      if (u > 40)
        inversion = u;
      else
        inversion = ln(1 + exp(u));
      diode = i_spec * inversion * inversion;
    end
  endfunction

  analog begin
    // input: I = (g_in + s c_in) v
    I(rf_in) <+ g_in * V(rf_in) + c_in * ddt(V(rf_in));

    // node x, voltage about its bias
    // M1 takes g_drive v(rf_in) less from x when rf_in rises, so ID2 grows.
    // The tank is DC-blocked, so a large swing moves the DC at x until M2's
    // mean current, less what g_x carries, is id2 again.
    id2 = diode(0, i_spec, v_knee, n_ut);
    i_m2 = diode(V(x), i_spec, v_knee, n_ut);
    I(x) <+ -g_drive * V(rf_in) + (i_m2 - id2) + g_x * V(x) + c_x * ddt(V(x))
            + V(current_l) / r_scale;

    // tank inductor into its DC block, V(current_l) = r_scale i_l
    I(current_l) <+ (l_x / r_scale * ddt(V(current_l)) - V(x) + V(block)) / r_scale;
    I(block) <+ c_block * ddt(V(block)) - V(current_l) / r_scale;

    // gate differences behind the LO mux, V + tau_lo dV/dt = LO difference
    I(gates_i) <+ (V(gates_i) + tau_lo * ddt(V(gates_i)) - (V(lo_ip) - V(lo_in))) / r_scale;
    I(gates_q) <+ (V(gates_q) + tau_lo * ddt(V(gates_q)) - (V(lo_qp) - V(lo_qn))) / r_scale;

    // commutation, current into the positive side while its gate is high
    switch_i = tanh(V(gates_i) / v_sw);
    switch_q = tanh(V(gates_q) / v_sw);

    // each transconductor copies M2's current into its switch pair's common source
    i_i = h_i * i_m2;
    i_q = h_q * i_m2;
    // V(cs) is the fall of the common source below its bias, and the pair's
    // current at a given fall grows as the switches share it
    pair_i = diode(V(cs_i) * (1 + (g_cs_even_i / g_cs_i - 1) * (1 - switch_i * switch_i)),
                   sw_spec_i, sw_knee_i, sw_nut_i);
    pair_q = diode(V(cs_q) * (1 + (g_cs_even_q / g_cs_q - 1) * (1 - switch_q * switch_q)),
                   sw_spec_q, sw_knee_q, sw_nut_q);
    I(cs_i) <+ pair_i + c_cs_i * ddt(V(cs_i)) - i_i;
    I(cs_q) <+ pair_q + c_cs_q * ddt(V(cs_q)) - i_q;

    // IF nodes carry the drop across each load, which falls from vdd
    I(drop_ip) <+ V(drop_ip) / r_if + c_if * ddt(V(drop_ip)) - 0.5 * (1 + switch_i) * pair_i;
    I(drop_in) <+ V(drop_in) / r_if + c_if * ddt(V(drop_in)) - 0.5 * (1 - switch_i) * pair_i;
    I(drop_qp) <+ V(drop_qp) / r_if + c_if * ddt(V(drop_qp)) - 0.5 * (1 + switch_q) * pair_q;
    I(drop_qn) <+ V(drop_qn) / r_if + c_if * ddt(V(drop_qn)) - 0.5 * (1 - switch_q) * pair_q;

    // baseband pairs, the IF difference being the drop on the negative side less the positive
    if_i = V(drop_in) - V(drop_ip);
    if_q = V(drop_qn) - V(drop_qp);
    common_i = if_cm - 0.5 * (V(drop_ip) + V(drop_in)) + 0.5 * h_i * id2 * r_if;
    common_q = if_cm - 0.5 * (V(drop_qp) + V(drop_qn)) + 0.5 * h_q * id2 * r_if;
    tails_i = (1 + exp(-(if_cm - cm_half) / cm_width)) / (1 + exp(-(common_i - cm_half) / cm_width));
    tails_q = (1 + exp(-(if_cm - cm_half) / cm_width)) / (1 + exp(-(common_q - cm_half) / cm_width));
    out_i = tails_i * 0.5 * i_lim * tanh(g_bb * if_i / i_lim);
    out_q = tails_q * 0.5 * i_lim * tanh(g_bb * if_q / i_lim);
    I(out_ip) <+ (V(out_ip) - v_out) / r_out + c_out * ddt(V(out_ip)) - out_i;
    I(out_in) <+ (V(out_in) - v_out) / r_out + c_out * ddt(V(out_in)) + out_i;
    I(out_qp) <+ (V(out_qp) - v_out) / r_out + c_out * ddt(V(out_qp)) - out_q;
    I(out_qn) <+ (V(out_qn) - v_out) / r_out + c_out * ddt(V(out_qn)) + out_q;
  end
endmodule
