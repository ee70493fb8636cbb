// HOMAGC loop on the signal envelope: VGA gain law, mean-absolute detector, integrator with zero.
// Node voltages ain and aout are amplitudes in volts peak-to-peak; e is the detector error at the
// integrator's input and vc the control voltage, which is the RSSI output.

`include "disciplines.vams"
`include "constants.vams"

module homagc_vga(ain, vc, aout);
  inout ain, vc, aout;
  electrical ain, vc, aout, vcf, slope;

  // tanh steering thresholds, high to low, and their common width
  parameter real theta1 = 1.2;
  parameter real theta2 = 1.05;
  parameter real theta3 = 0.85;
  parameter real theta4 = 0.65;
  parameter real theta5 = 0.42;
  parameter real width = 0.05 from (0:inf);

  // gain through each tap (dB), ladder and fixed amplifier together
  parameter real gain0 = 40.5;
  parameter real gain1 = 31.3;
  parameter real gain2 = 23.0;
  parameter real gain3 = 14.7;
  parameter real gain4 = 6.3;
  parameter real gain5 = -4.7;

  // control path from vc to the steering pairs, second order
  parameter real f_ctrl = 5e6 from (0:inf);
  parameter real q_ctrl = 0.7 from (0:inf);

  real s1, s2, s3, s4, s5, w0, w1, w2, w3, w4, w5, gain, wn;

  analog begin
    // control path
    wn = `M_TWO_PI * f_ctrl;
    I(slope) <+ V(slope) - ddt(V(vcf));
    I(vcf) <+ V(vcf) - V(vc);
    I(vcf) <+ ddt(V(vcf)) / (wn * q_ctrl) + ddt(V(slope)) / (wn * wn);

    // cascade of steering pairs: each passes on what it does not steer
    s1 = 1 / (1 + exp(-(V(vcf) - theta1) / width));
    s2 = 1 / (1 + exp(-(V(vcf) - theta2) / width));
    s3 = 1 / (1 + exp(-(V(vcf) - theta3) / width));
    s4 = 1 / (1 + exp(-(V(vcf) - theta4) / width));
    s5 = 1 / (1 + exp(-(V(vcf) - theta5) / width));
    w0 = s1;
    w1 = (1 - s1) * s2;
    w2 = (1 - s1) * (1 - s2) * s3;
    w3 = (1 - s1) * (1 - s2) * (1 - s3) * s4;
    w4 = (1 - s1) * (1 - s2) * (1 - s3) * (1 - s4) * s5;
    w5 = (1 - s1) * (1 - s2) * (1 - s3) * (1 - s4) * (1 - s5);

    // tap currents summed in one load
    gain = w0 * pow(10, gain0 / 20) + w1 * pow(10, gain1 / 20) + w2 * pow(10, gain2 / 20)
         + w3 * pow(10, gain3 / 20) + w4 * pow(10, gain4 / 20) + w5 * pow(10, gain5 / 20);
    V(aout) <+ gain * V(ain);
  end
endmodule

module homagc_det(aout, e);
  inout aout, e;
  electrical aout, e, first;

  // balance amplitude (Vpp), sensitivity per unit of relative amplitude (V), filter time constants
  parameter real aref = 0.25 from (0:inf);
  parameter real sens = 0.015;
  parameter real tau1 = 0.45e-6 from (0:inf);
  parameter real tau2 = 0.2e-6 from (0:inf);

  real mean_abs, replica;

  analog begin
    // mean absolute value of a sine of aout peak-to-peak, against the replica's
    mean_abs = V(aout) / `M_PI;
    replica = aref / `M_PI;

    // two filter poles
    I(first) <+ V(first) - sens * (mean_abs - replica) / replica;
    I(first) <+ tau1 * ddt(V(first));
    I(e) <+ V(e) - V(first);
    I(e) <+ tau2 * ddt(V(e));
  end
endmodule

module homagc_integ(e, vc);
  inout e, vc;
  electrical e, vc, state;

  // integrator time constant, zero time constant, op-amp DC gain and input offset
  parameter real tau_int = 0.2e-6 from (0:inf);
  parameter real tau_zero = 0.4e-6 from [0:inf);
  parameter real gain_dc = 1e5 from (0:inf);
  parameter real offset = 0;

  analog begin
    // vc = -(1 + s tau_zero) / (s tau_int) e, leaking at the op-amp's DC gain
    I(state) <+ V(state) / gain_dc + V(e) - offset;
    I(state) <+ tau_int * ddt(V(state));
    V(vc) <+ V(state) - tau_zero / tau_int * V(e);
  end
endmodule
