`include "disciplines.vams"
`include "constants.vams"

module bendiv_vco(vtune, x, y);
  inout vtune, x, y;
  electrical vtune, x, y;

  // tuning curve from the oscillator bench fit
  parameter real f0 = 3.3e9 from (0:inf);
  parameter real v0 = 0.6;
  parameter real k1 = 150e6;
  parameter real k2 = 0;
  parameter real k3 = 0;
  parameter real k4 = 0;
  parameter real k5 = 0;

  // A positive p0 selects the band table's form in place of the polynomial:
  // 1/f^2 = p0 + q(vtune), q a polynomial in s = tanh((vtune - vc) / vw) with
  // q(v0) = 0. It holds from rail to rail, where a polynomial in vtune bends back.
  parameter real p0 = 0 from [0:inf);
  parameter real q1 = 0;
  parameter real q2 = 0;
  parameter real q3 = 0;
  parameter real q4 = 0;
  parameter real q5 = 0;
  parameter real vc = 0.6;
  parameter real vw = 0.2 from (0:inf);

  // The module runs at f / division and the tuning curve above stays the
  // real oscillator's, so a divided model keeps the same fit.
  parameter integer division = 1 from [1:inf);

  // small-signal load that the varactors put on the tuning line
  parameter real cload = 0 from [0:inf);

  // amplitude restoring rate as a share of the angular frequency
  parameter real gain = 0.05 from (0:1];

  // Scales the state equations into currents. At 1 pF the charges sit well
  // above chgtol, so the truncation-error check still sees the states.
  parameter real cnorm = 1e-12 from (0:inf);

  // Trapezoidal integration of a rotation runs slow by (omega h)^2 / 12.
  // Give the run's maximum step here to pre-warp omega for it, or 0 to leave
  // omega alone.
  parameter real tmax = 0 from [0:inf);

  real detune, s, s0, freq, omega, restore;

  analog begin
    detune = V(vtune) - v0;
    if (p0 > 0) begin
      s = tanh((V(vtune) - vc) / vw);
      s0 = tanh((v0 - vc) / vw);
      freq = 1 / sqrt(max(p0 + q1 * (s - s0) + q2 * (pow(s, 2) - pow(s0, 2))
                          + q3 * (pow(s, 3) - pow(s0, 3)) + q4 * (pow(s, 4) - pow(s0, 4))
                          + q5 * (pow(s, 5) - pow(s0, 5)), 1e-24));
    end else
      freq = f0 + detune * (k1 + detune * (k2 + detune * (k3 + detune * (k4 + detune * k5))));
    omega = `M_TWO_PI * freq / division;
    if (tmax > 0)
      omega = 2 / tmax * tan(omega * tmax / 2);
    restore = gain * `M_TWO_PI * f0 / division * (1 - V(x) * V(x) - V(y) * V(y));

    I(vtune) <+ cload * ddt(V(vtune));
    I(x) <+ cnorm * (ddt(V(x)) + omega * V(y) - restore * V(x));
    I(y) <+ cnorm * (ddt(V(y)) - omega * V(x) - restore * V(y));
  end
endmodule
