`include "constants.vams"
`include "disciplines.vams"

module wadband_model(vdd, vss, rfin_lo, rfin_hi, rfout, en_lo, en_hi, det);
  inout vdd, vss, rfin_lo, rfin_hi, rfout, en_lo, en_hi, det;
  electrical vdd, vss, rfin_lo, rfin_hi, rfout, en_lo, en_hi, det;
  electrical lo_l, lo_c;                   // low-band series match, Cgs node last
  electrical hi_bp, hi_p, hi_l, hi_c;      // high-band band-pass, Cgs node last
  electrical load, load_l1, load_l2, load_c2;
  electrical gain, follower, follower_r, follower_l;
  electrical square;                       // filtered mean square of the load voltage

  branch (lo_l, lo_c) lg_lo;
  branch (hi_bp, hi_p) lp_hi;
  branch (hi_l, hi_c) lg_hi;
  branch (load, load_l1) l1_load;
  branch (load_l2, load_c2) l2_load;
  branch (follower_r, follower_l) lo_out;

  // LOW-BAND INPUT: Z = r_lo + s l_lo + 1/(s c_lo), drain current gm_lo V(c_lo)
  parameter real r_lo = 35 from (0:inf);
  parameter real l_lo = 12.5n from (0:inf);
  parameter real c_lo = 0.45p from (0:inf);
  parameter real gm_lo = 70m from [0:inf);

  // HIGH-BAND INPUT: series c_p, shunt l_p + r_p, then r_hi + s l_hi + 1/(s c_hi)
  parameter real c_p = 0.5p from (0:inf);
  parameter real l_p = 1.8n from (0:inf);
  parameter real r_p = 6 from (0:inf);
  parameter real r_hi = 50 from (0:inf);
  parameter real l_hi = 3.5n from (0:inf);
  parameter real c_hi = 0.26p from (0:inf);
  parameter real gm_hi = 40m from [0:inf);

  // ONE BAND OFF: each branch's gain with the other band disabled, over its concurrent gain,
  // because the shared cascode then carries one branch's current alone
  parameter real alone_lo = 1 from (0:inf);
  parameter real alone_hi = 1 from (0:inf);

  // DUAL-RESONANT LOAD: g_load || s c_1 || (r_1 + s l_1) || (r_2 + s l_2 + 1/(s c_2))
  parameter real g_load = 5m from [0:inf);
  parameter real c_1 = 0.53p from (0:inf);
  parameter real l_1 = 2.4n from (0:inf);
  parameter real r_1 = 1.9 from (0:inf);
  parameter real r_2 = 27 from (0:inf);
  parameter real l_2 = 9.4n from (0:inf);
  parameter real c_2 = 0.38p from (0:inf);

  // BUFFER: a_buf (1 + s tau_zero)/(1 + s tau_pole) V(load) behind r_o + s l_o + 1/(s c_o)
  parameter real a_buf = 0.8 from [0:inf);
  parameter real tau_zero = 0 from [0:inf);
  parameter real tau_pole = 0 from [0:inf);
  parameter real r_o = 11 from (0:inf);
  parameter real l_o = 0.25n from [0:inf);
  parameter real c_o = 7.5p from (0:inf);

  // NOISE AT 2.14 GHZ, AS FACTORS OF THE SOURCE NOISE 4 k t_source r_source
  parameter real f_own = 0.5 from [0:inf);          // F - 1 with the 5.25 GHz band off
  parameter real f_add = 0.07 from [0:inf);         // added by the 5.25 GHz branch beyond its source
  parameter real r_source = 50 from (0:inf);
  parameter real t_source = 290 from (0:inf);

  // DETECTOR: det = v_idle - k_det m / sqrt(1 + m / m_sat), m the mean square of V(load)
  parameter real v_idle = 0.6;
  parameter real k_det = 4.9 from [0:inf);          // V per V^2
  parameter real m_sat = 0.034 from (0:inf);        // V^2
  parameter real tau_det = 14n from (0:inf);
  parameter real v_floor = 20m from (0:inf);        // knee of the soft floor at VSS

  // ENABLES
  parameter real v_en = 30m from (0:inf);           // logistic width about VDD/2
  parameter real r_pulldown = 1M from (0:inf);

  real e_lo, e_hi, m, level;

  analog begin
    // ENABLES
    e_lo = 1 / (1 + exp(-(V(en_lo, vss) - 0.5 * V(vdd, vss)) / v_en));
    e_hi = 1 / (1 + exp(-(V(en_hi, vss) - 0.5 * V(vdd, vss)) / v_en));
    I(en_lo, vss) <+ V(en_lo, vss) / r_pulldown;
    I(en_hi, vss) <+ V(en_hi, vss) / r_pulldown;

    // LOW-BAND INPUT
    // A noise current across r_lo is a series EMF of density (f_own + f_add) 4 k T0 Rs.
    I(rfin_lo, lo_l) <+ V(rfin_lo, lo_l) / r_lo;
    I(rfin_lo, lo_l) <+ white_noise(4 * `P_K * t_source * r_source * (e_lo * f_own + e_hi * f_add) / (r_lo * r_lo), "f_add");
    V(lg_lo) <+ l_lo * ddt(I(lg_lo));
    I(lo_c, vss) <+ c_lo * ddt(V(lo_c, vss));

    // HIGH-BAND INPUT
    I(rfin_hi, hi_bp) <+ c_p * ddt(V(rfin_hi, hi_bp));
    V(lp_hi) <+ l_p * ddt(I(lp_hi));
    I(hi_p, vss) <+ V(hi_p, vss) / r_p;
    I(hi_bp, hi_l) <+ V(hi_bp, hi_l) / r_hi;
    V(lg_hi) <+ l_hi * ddt(I(lg_hi));
    I(hi_c, vss) <+ c_hi * ddt(V(hi_c, vss));

    // TRANSCONDUCTANCE INTO THE LOAD
    I(load, vss) <+ e_lo * gm_lo * (e_hi + (1 - e_hi) * alone_lo) * V(lo_c, vss)
                    + e_hi * gm_hi * (e_lo + (1 - e_lo) * alone_hi) * V(hi_c, vss);

    // LOAD
    I(load, vss) <+ g_load * V(load, vss) + c_1 * ddt(V(load, vss));
    V(l1_load) <+ l_1 * ddt(I(l1_load));
    I(load_l1, vss) <+ V(load_l1, vss) / r_1;
    I(load, load_l2) <+ V(load, load_l2) / r_2;
    V(l2_load) <+ l_2 * ddt(I(l2_load));
    I(load_c2, vss) <+ c_2 * ddt(V(load_c2, vss));

    // BUFFER
    I(gain, vss) <+ V(gain, vss) + tau_pole * ddt(V(gain, vss)) - a_buf * (V(load, vss) + tau_zero * ddt(V(load, vss)));
    V(follower, vss) <+ V(gain, vss);
    I(follower, follower_r) <+ V(follower, follower_r) / r_o;
    V(lo_out) <+ l_o * ddt(I(lo_out));
    I(follower_l, rfout) <+ c_o * ddt(V(follower_l, rfout));

    // DETECTOR
    I(square, vss) <+ V(square, vss) + tau_det * ddt(V(square, vss)) - V(load, vss) * V(load, vss);
    m = max(V(square, vss), 0);
    // The rectifier's drain can't fall below VSS, so the law ends in a soft floor there.
    level = v_idle - k_det * m / sqrt(1 + m / m_sat);
    V(det, vss) <+ 0.5 * (level + sqrt(level * level + v_floor * v_floor));
  end
endmodule
