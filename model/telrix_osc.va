`include "constants.vams"
`include "disciplines.vams"

module telrix_osc(VDD, VSS, VREFP, VREFN, IBIAS, EN, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0, CLKOUT);
  inout VDD, VSS, VREFP, VREFN, IBIAS, EN, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0, CLKOUT;
  electrical VDD, VSS, VREFP, VREFN, IBIAS, EN, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0, CLKOUT;

  // integrator output, ota input, quad current, comparator lag and start timer
  electrical ramp, error, current, lag, hold;

  // dac string
  parameter real vc1 = 1.509;
  `include "dac_parameters.va"

  // quad, per unit of integrating capacitance (Study and Modelling of the MRC, section 3.6)
  parameter real kp_per_c = 6.5e7 from (0:inf);
  parameter real theta = 0.2 from [0:inf);
  parameter real vt0 = 0.45;
  parameter real gamma = 0.45 from [0:inf);
  parameter real psi0 = 0.8 from (0:inf);
  parameter real vcm_in = 0.35;
  parameter real vcm_ground = 0.35;
  parameter real gn_scale = 1;
  parameter real gn_slope = 0;

  // references through switches and sources
  parameter real vin = 0.3875 from (0:inf);
  parameter real vref_nominal = 0.4 from (0:inf);
  parameter real vth_high = 0.398;
  parameter real vth_low = 0.302;
  parameter real vcm_out = 0.345;

  // ota
  parameter real a0 = 2000 from (1:inf);
  parameter real wu = 7.0e8 from (0:inf);
  parameter real vos = 0;

  // integrator's turn, its time constant at the g of codes 0 and 63
  parameter real tau_turn_low = 0 from [0:inf);
  parameter real tau_turn_high = 0 from [0:inf);
  parameter real g_turn_low = 0;
  parameter real g_turn_high = 1;

  // comparator
  parameter real tau_comparator = 3e-9 from (0:inf);
  parameter real v_overdrive = 0.5e-3;
  parameter real v_decision = 0.2e-3 from (0:inf);
  parameter real v_offset = 0;
  parameter real v_offset_difference = 0;

  // enable, start timer, output and supply
  parameter real t_start = 1.8e-6 from (0:inf);
  parameter real t_reset = 1e-9 from (0:inf);
  parameter real r_out = 1e3 from (0:inf);
  parameter real r_bias = 60e3 from (0:inf);
  parameter real idd = 0.5e-3 from [0:inf);

  // residual scales of the internal equations
  parameter real c_scale = 1e-12;
  parameter real g_scale = 1e-6;

  real vdd, half, enable, ready, state;
  real bit_0, bit_1, bit_2, bit_3, bit_4, bit_5, dv_selected, vc2;
  real n1, n2, vp1, vp2, beta1, beta2, a, b, g, gn;
  real vin_applied, threshold, offset, outp, target, tau_turn;
  integer i;

  analog function real smooth_step;
    input x, width;
    real x, width;
    smooth_step = 0.5 * (1 + tanh(x / width));
  endfunction

  analog begin
    vdd = V(VDD, VSS);
    half = 0.5 * vdd;
    enable = smooth_step(V(EN, VSS) - half, 0.04);

    // code table
    bit_0 = smooth_step(V(CODE0, VSS) - half, 0.04);
    bit_1 = smooth_step(V(CODE1, VSS) - half, 0.04);
    bit_2 = smooth_step(V(CODE2, VSS) - half, 0.04);
    bit_3 = smooth_step(V(CODE3, VSS) - half, 0.04);
    bit_4 = smooth_step(V(CODE4, VSS) - half, 0.04);
    bit_5 = smooth_step(V(CODE5, VSS) - half, 0.04);
    `include "dac_select.va"
    vc2 = vc1 - dv_selected;

    // pinch-off voltage and slope factor of each gate pair (3-60, 3-65)
    n1 = 1.3;
    n2 = 1.3;
    for (i = 0; i < 4; i = i + 1) begin
      vp1 = (vc1 - vt0) / n1;
      vp2 = (vc2 - vt0) / n2;
      n1 = 1 + gamma / (2 * sqrt(max(vp1 + psi0, 0.05)));
      n2 = 1 + gamma / (2 * sqrt(max(vp2 + psi0, 0.05)));
    end
    vp1 = (vc1 - vt0) / n1;
    vp2 = (vc2 - vt0) / n2;

    // gate-dependent mobility (3-65)
    beta1 = kp_per_c / (1 + theta * vp1);
    beta2 = kp_per_c / (1 + theta * vp2);
    a = n1 * beta1;
    b = n2 * beta2;

    // signal and output-port conductances per unit capacitance (3-70)
    // g_n follows from the EKV currents of the four devices; the chapter prints
    // the difference of the two products in its last term, the devices give the sum.
    // A correction linear in vc1 - vc2 meets the g_n that the quad's own dc
    // sweeps give, which the form with one threshold misses by 5% to 14% under
    // mismatch.
    g = a * vp1 - b * vp2 + (b - a) * vcm_in;
    gn = (gn_scale + gn_slope * dv_selected) * (a * vp1 + b * vp2 - (a + b) * vcm_ground);

    // switches follow the comparator's decision
    state = tanh(V(lag) / 0.1);
    threshold = 0.5 * (vth_high + vth_low) + 0.5 * state * (vth_high - vth_low);

    // The quad's current follows the reversal through the integrator's turn,
    // whose time constant grows with the ramp's slope, so with g, as the
    // delays in place at codes 0 and 63 give it.
    tau_turn = max(tau_turn_low + (tau_turn_high - tau_turn_low) * (g - g_turn_low) / (g_turn_high - g_turn_low), 0);
    // Keep the time constant inside ddt: as a factor outside it OpenVAF adds
    // an implicit equation, which is singular where the time constant is zero.
    I(current) <+ g_scale * (ddt(tau_turn * V(current)) + V(current) - state);
    vin_applied = V(current) * vin * V(VREFP, VREFN) / vref_nominal;

    // integrator, with the loss of the ota's input error against g_n
    I(ramp) <+ c_scale * (ddt(V(ramp) + V(error)) - g * vin_applied + gn * V(error)
                          + (1 - enable) * V(ramp) / t_reset);

    // ota with finite gain, one pole and its chopped offset (3-71, 3-72)
    I(error) <+ g_scale * (V(error) - V(ramp) / a0 - ddt(V(ramp)) / wu + state * vos);

    // comparator as a first-order lag after a smooth decision, which comes
    // once outp has passed the trip point, the threshold plus the offset at
    // that threshold, by the overdrive; a slower ramp takes longer to reach it
    offset = v_offset - 0.5 * state * v_offset_difference;
    outp = vcm_out + 0.5 * V(ramp);
    target = enable * (-tanh((outp - threshold - offset - state * v_overdrive) / v_decision)) + (1 - enable);
    I(lag) <+ g_scale * (tau_comparator * ddt(V(lag)) + V(lag) - target);

    // start timer holds clkout low after enable
    // a slight leak keeps the node defined at dc once the timer has run out
    I(hold) <+ g_scale * (t_start * ddt(V(hold)) - enable * smooth_step(2 - V(hold), 0.05)
                           + (1 - enable) * V(hold) * t_start / t_reset + 1e-3 * V(hold));
    ready = smooth_step(V(hold) - 1, 0.01);

    // output, supply and bias pins
    I(CLKOUT, VSS) <+ (V(CLKOUT, VSS) - vdd * ready * smooth_step(state, 0.1)) / r_out;
    I(VDD, VSS) <+ enable * idd;
    I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_bias;
  end
endmodule
