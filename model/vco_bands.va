`include "disciplines.vams"
`include "constants.vams"

module bendiv_vco_bands(vtune, band3, band2, band1, band0, en, x, y);
  input vtune, band3, band2, band1, band0, en;
  inout x, y;
  electrical vtune, band3, band2, band1, band0, en, x, y;

  // band table: 1/f^2 = p0 + p1 b + p2 b^2 + q(vtune), with q a polynomial in
  // s = tanh((vtune - vc) / vw) and q(v0) = 0
  parameter real p0 = 1.0e-19 from (0:inf);
  parameter real p1 = 0;
  parameter real p2 = 0;
  parameter real q1 = 0;
  parameter real q2 = 0;
  parameter real q3 = 0;
  parameter real q4 = 0;
  parameter real q5 = 0;
  parameter real v0 = 0.6;
  parameter real vc = 0.6;
  parameter real vw = 0.2 from (0:inf);

  parameter real threshold = 0.6;
  parameter real width = 0.05 from (0:inf);

  parameter integer division = 4 from [1:inf);
  parameter real gain = 0.1 from (0:1];
  parameter real cnorm = 1e-12 from (0:inf);
  parameter real tmax = 0 from [0:inf);

  // varactor's load on the tuning line
  parameter real cload = 0 from [0:inf);

  real s, s0, code, enabled, inverse, freq, omega, radius, restore, kick;

  analog begin
    s = tanh((V(vtune) - vc) / vw);
    s0 = tanh((v0 - vc) / vw);
    code = 8 * 0.5 * (1 + tanh((V(band3) - threshold) / width))
         + 4 * 0.5 * (1 + tanh((V(band2) - threshold) / width))
         + 2 * 0.5 * (1 + tanh((V(band1) - threshold) / width))
         + 1 * 0.5 * (1 + tanh((V(band0) - threshold) / width));
    enabled = 0.5 * (1 + tanh((V(en) - threshold) / width));

    inverse = p0 + p1 * code + p2 * code * code
            + q1 * (s - s0) + q2 * (pow(s, 2) - pow(s0, 2)) + q3 * (pow(s, 3) - pow(s0, 3))
            + q4 * (pow(s, 4) - pow(s0, 4)) + q5 * (pow(s, 5) - pow(s0, 5));
    freq = 1 / sqrt(max(inverse, 1e-24));
    omega = `M_TWO_PI * freq / division;
    if (tmax > 0)
      omega = 2 / tmax * tan(omega * tmax / 2);

    // Disabled, the states stop rotating and decay towards zero, so the divider sees no
    // further crossings. A small push away from the origin lets the oscillator start again,
    // because x = y = 0 is an exact solution.
    radius = V(x) * V(x) + V(y) * V(y);
    restore = gain * omega * (enabled * (1 - radius) - (1 - enabled));
    kick = enabled * 1e-2 * omega * exp(-radius / 1e-3);

    I(x) <+ cnorm * (ddt(V(x)) + enabled * omega * V(y) - restore * V(x) - kick);
    I(y) <+ cnorm * (ddt(V(y)) - enabled * omega * V(x) - restore * V(y));
    I(vtune) <+ cload * ddt(V(vtune));
  end
endmodule
