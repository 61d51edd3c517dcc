// strongarm_va: behavioural StrongARM latch comparator (signlatchport hand-over view).
// Pins (same order as the transistor subckt "strongarm"): clk inp inn outp outn vdd vss.
// clk high = evaluate, clk low = precharge (outputs reset low).  outp goes high when
// v(inp) - v(inn) > vos.
// Written for OpenVAF (no analog events): everything is continuous in time.
//   * en    = smooth logic level of clk (threshold vdd/2).
//   * A 3-stage RC chain on en gives a clock delay td (the fixed part of the delay).
//   * Internal node x regenerates while the delayed clock is high:
//         tau * dx/dt = (x + k*dv) * (1 - x^2),  k = xth/vfs,  x(0) = 0
//     so x reaches xth after tau*ln(1 + vfs/|dv|): delay = t0 + tau*ln(1 + vfs/|dv|)
//     (= t0 + tau*ln(vfs/|dv|) for |dv| << vfs, the metastability law).
//   * Outputs: vss + V(vdd,vss) * en * step(+-x - xth), filtered by one RC of 10-90 % time tr.
//   * Kickback: charge qkb out of each input into vss at each clock rise (back at the fall),
//     as an exponential current pulse of time constant tkb (peak qkb/tkb).
//   * Noise: input-referred gaussian, rms vnoise, held constant for tnoise (one value per
//     decision when tnoise is the clock period), pseudo-random from $abstime and seed.
//   Defaults of t0, tau, vfs: calibrated on the transistor netlist (tt 27 C, the datasheet's
//   delay bench) by `make va-cal`, which rewrites them here; tests/test_handover.py checks them.
`include "constants.vams"
`include "disciplines.vams"

module strongarm_va(clk, inp, inn, outp, outn, vdd, vss);
  inout clk, inp, inn, outp, outn, vdd, vss;
  electrical clk, inp, inn, outp, outn, vdd, vss;
  electrical c1, c2, c3, x, op, on, kb;

  parameter real vos = 0 from (-1:1);            // input offset (V)
  parameter real t0 = 1.65e-10 from (0:inf);      // fixed delay clk 50 % -> out 50 % (s)
  parameter real tau = 2.33e-11 from (0:inf);      // regeneration time constant (s)
  parameter real vfs = 1.2 from (0:inf);         // full-scale input in the delay law (V)
  parameter real tr = 20e-12 from (0:inf);       // output 10-90 % transition time (s)
  parameter real qkb = 0 from [-1e-12:1e-12];    // kickback charge per clock edge (C)
  parameter real tkb = 20e-12 from (0:inf);      // kickback pulse time constant (s)
  parameter real vnoise = 0 from [0:1];          // input-referred noise rms (V)
  parameter real tnoise = 4e-9 from (0:inf);     // noise hold interval (s), use the clock period
  parameter real tnoise_ph = 0 from [0:inf);     // phase of the noise update instants (s)
  parameter integer seed = 1 from [0:inf);
  parameter real vsm = 0.02 from (0:inf);        // clock logic smoothing (V)
  parameter real treset = 5e-12 from (0:inf);    // internal reset time constant (s)

  real vdv, en, ed, xth, k, tc, td, tcd, dv, sp, sn, u1, u2, nval, n;

  analog begin
    vdv = V(vdd, vss);
    xth = 0.1;
    k = xth / vfs;
    tc = tr / ln(9.0);                     // RC of the output filter
    td = t0 - tc * ln(2.0);                // clock delay so that out(50 %) = t0 at large dv
    if (td < 1e-13) td = 1e-13;
    tcd = td / 2.67;                       // 3-stage RC chain: 50 % delay ~ 2.67 RC
    en = 0.5 * (1 + tanh((V(clk, vss) - 0.5 * vdv) / vsm));

    // clock delay chain (internal nodes in volts, 1 F normalised)
    I(c1) <+ ddt(tcd * V(c1)) + V(c1) - en;
    I(c2) <+ ddt(tcd * V(c2)) + V(c2) - V(c1);
    I(c3) <+ ddt(tcd * V(c3)) + V(c3) - V(c2);
    ed = 0.5 * (1 + tanh((V(c3) - 0.5) / 0.05));

    // input-referred noise, constant over each interval of length tnoise
    n = floor(($abstime - tnoise_ph) / tnoise);
    u1 = sin(n * 12.9898 + seed * 78.233) * 43758.5453;
    u1 = u1 - floor(u1);
    u2 = sin(n * 39.3468 + seed * 11.135 + 1.7) * 24634.6345;
    u2 = u2 - floor(u2);
    if (u1 < 1e-12) u1 = 1e-12;
    nval = vnoise * sqrt(-2 * ln(u1)) * cos(2 * `M_PI * u2);

    dv = V(inp, inn) - vos + nval;

    // regeneration (x in volts, 1 F normalised); reset to 0 while clk is low
    I(x) <+ ddt(tau * V(x)) - ed * (V(x) + k * dv) * (1 - V(x) * V(x))
            + (1 - en) * V(x) * tau / treset;

    // outputs: decision gated by clk, one RC for the transition
    sp = en * 0.5 * (1 + tanh((V(x) - xth) / (0.1 * xth)));
    sn = en * 0.5 * (1 + tanh((-V(x) - xth) / (0.1 * xth)));
    I(op) <+ ddt(tc * V(op)) + V(op) - sp;
    I(on) <+ ddt(tc * V(on)) + V(on) - sn;
    V(outp, vss) <+ vdv * V(op);
    V(outn, vss) <+ vdv * V(on);

    // kickback: charge qkb per edge into each input (returned through vss)
    // (en filtered by one RC of tkb: a pulse of peak qkb/tkb and charge qkb per edge)
    I(kb) <+ ddt(tkb * V(kb)) + V(kb) - en;
    I(inp, vss) <+ qkb * ddt(V(kb));
    I(inn, vss) <+ qkb * ddt(V(kb));
  end
endmodule
