// bootstrap_sw_va: behavioural bootstrapped sampling switch (signlatchport hand-over view).
// Pins (same order as the transistor subckt "bootstrap_sh"): vin vout clk vdd vss.
// clk high = track (switch on), clk low = hold (switch off, leakage goff only).
//   Ron(vin) = ron0 * (1 + k*v(vin) + k2*v(vin)^2)   (k2 = 0 gives the linear law)
//   Hold capacitor: chold from vout to vss (500 fF like the transistor cell; 0 = none).
//   Defaults of ron0, k, k2, chold: calibrated on the transistor netlist (tt 27 C) by
//   `make va-cal`, which rewrites them here; tests/test_handover.py checks them.
//   Noise: the channel's thermal noise 4kT/Ron is always present for .noise analysis
//   (with chold it integrates to kT/C).  For transient, ktc = 1 injects at each falling
//   clock edge a gaussian charge of rms sqrt(k*T*cktc) into vout, i.e. kT/C sampled noise;
//   one value per interval tnoise (use the sampling period), pseudo-random from seed.
`include "constants.vams"
`include "disciplines.vams"

module bootstrap_sw_va(vin, vout, clk, vdd, vss);
  inout vin, vout, clk, vdd, vss;
  electrical vin, vout, clk, vdd, vss;

  parameter real ron0 = 125.5 from (0:inf);        // on resistance at v(vin) = 0 (ohm)
  parameter real k = 0.1011 from (-0.8:inf);          // linear Ron coefficient (1/V)
  parameter real k2 = -0.03288;                          // quadratic Ron coefficient (1/V^2)
  parameter real goff = 1e-12 from [0:inf);      // off conductance (S)
  parameter real chold = 5e-13 from [0:inf);         // hold capacitor vout-vss (F)
  parameter integer ktc = 0 from [0:1];          // 1: transient kT/C noise at sampling
  parameter real cktc = 500e-15 from (0:inf);    // capacitance that sets the kT/C charge (F)
  parameter real tnoise = 20e-9 from (0:inf);    // noise value update interval (s)
  parameter real tnoise_ph = 0 from [0:inf);     // phase of the update instants (s)
  parameter integer seed = 1 from [0:inf);
  parameter real vsm = 0.02 from (0:inf);        // clock logic smoothing (V)

  real en, vi, r, g, n, u1, u2, qn;

  analog begin
    en = 0.5 * (1 + tanh((V(clk, vss) - 0.5 * V(vdd, vss)) / vsm));
    vi = V(vin, vss);
    r = ron0 * (1 + k * vi + k2 * vi * vi);
    if (r < 1e-3 * ron0) r = 1e-3 * ron0;
    g = en / r + goff;
    I(vin, vout) <+ g * V(vin, vout);
    I(vin, vout) <+ white_noise(4 * `P_K * $temperature * g, "channel");
    I(vout, vss) <+ chold * ddt(V(vout, vss));

    n = floor(($abstime - tnoise_ph) / tnoise);
    u1 = sin(n * 12.9898 + seed * 78.233) * 43758.5453;
    u1 = u1 - floor(u1);
    u2 = sin(n * 39.3468 + seed * 11.135 + 1.7) * 24634.6345;
    u2 = u2 - floor(u2);
    if (u1 < 1e-12) u1 = 1e-12;
    qn = ktc * sqrt(`P_K * $temperature * cktc) * sqrt(-2 * ln(u1)) * cos(2 * `M_PI * u2);
    I(vout, vss) <+ qn * ddt(en);
  end
endmodule
