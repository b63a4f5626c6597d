`include "disciplines.vams"
`include "constants.vams"

module bendiv_vco(vtune, x, y);
  input vtune;
  inout x, y;
  electrical vtune, x, y;

  // tuning curve from the oscillator bench fit
  parameter real f0 = 3.3e9 from (0:inf);
  parameter real v0 = 0.6;
  parameter real k1 = 150e6;
  parameter real k2 = 0;
  parameter real k3 = 0;

  // The module runs at f / division and the tuning curve above stays the
  // real oscillator's, so a divided model keeps the same fit.
  parameter integer division = 1 from [1:inf);

  // amplitude restoring rate as a share of the angular frequency
  parameter real gain = 0.05 from (0:1];

  // Scales the state equations into currents. At 1 pF the charges sit well
  // above chgtol, so the truncation-error check still sees the states.
  parameter real cnorm = 1e-12 from (0:inf);

  // Trapezoidal integration of a rotation runs slow by (omega h)^2 / 12.
  // Give the run's maximum step here to pre-warp omega for it, or 0 to leave
  // omega alone.
  parameter real tmax = 0 from [0:inf);

  real detune, freq, omega, restore;

  analog begin
    detune = V(vtune) - v0;
    freq = f0 + k1 * detune + k2 * detune * detune + k3 * detune * detune * detune;
    omega = `M_TWO_PI * freq / division;
    if (tmax > 0)
      omega = 2 / tmax * tan(omega * tmax / 2);
    restore = gain * `M_TWO_PI * f0 / division * (1 - V(x) * V(x) - V(y) * V(y));

    I(x) <+ cnorm * (ddt(V(x)) + omega * V(y) - restore * V(x));
    I(y) <+ cnorm * (ddt(V(y)) - omega * V(x) - restore * V(y));
  end
endmodule
