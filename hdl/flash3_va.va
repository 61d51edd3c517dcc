// flash3_va: behavioural 3-bit flash tile (signlatchport hand-over view of `flash3`).
// Pins (same order as the transistor subckt "flash3"): vin vrefh vrefl clk b2 b1 b0 vdd vss.
// The code of vin is decided at each rising clock edge and held for the whole period, as the
// tile's latches + NOR hold latches do; b2 b1 b0 follow seed 002's encoder.
// Written for OpenVAF (no analog events): everything is continuous in time.
//   * en = smooth logic level of clk (threshold vdd/2).
//   * master node m tracks vin while clk is low (time constant ttrack) and holds it while
//     clk is high; slave node s tracks m while clk is high and holds while clk is low: s is
//     vin at the last rising edge, from ttrack after it.
//   * thermometer T_k = smooth step of (s - Tk), Tk = vrefl + k (vrefh - vrefl)/8 + dtk
//     (dtk: the transition shift of comparator k; defaults = the schematic tile at tt 27 C,
//     python -m signlatchport.sim.flash --corners tt --only tp);
//   * B2 = T4, B1 = T6 + T2 T4', B0 = T7 + T5 T6' + T3 T4' + T1 T2' (seed 002, eq. 2-4);
//   * outputs: vss + V(vdd,vss) * B through a 3-stage RC of total delay td (clock edge to
//     output 50 %), as the tile's latch + hold latch + encoder path.
`include "constants.vams"
`include "disciplines.vams"

module flash3_va(vin, vrefh, vrefl, clk, b2, b1, b0, vdd, vss);
  inout vin, vrefh, vrefl, clk, b2, b1, b0, vdd, vss;
  electrical vin, vrefh, vrefl, clk, b2, b1, b0, vdd, vss;
  electrical m, s, o2a, o2b, o2, o1a, o1b, o1, o0a, o0b, o0;

  parameter real td = 6e-10 from (0:inf);        // clock 50 % -> code 50 % (s)
  parameter real ttrack = 5e-12 from (0:inf);    // track time constant of m and s (s)
  parameter real vsm = 0.02 from (0:inf);        // clock logic smoothing (V)
  parameter real vstep = 0.2e-3 from (0:inf);    // width of a thermometer step (V)
  parameter real dt1 = 1.1e-3;                   // transition shifts from ideal (V), tt 27 C
  parameter real dt2 = -0.8e-3;
  parameter real dt3 = 0.1e-3;
  parameter real dt4 = 0.7e-3;
  parameter real dt5 = -0.1e-3;
  parameter real dt6 = -3.0e-3;
  parameter real dt7 = -9.0e-3;
  parameter real rin = 1e12 from (0:inf);        // input resistance of vin and the refs (ohm)

  real vdv, en, q, t1, t2, t3, t4, t5, t6, t7, bb2, bb1, bb0, tc;

  analog begin
    vdv = V(vdd, vss);
    en = 0.5 * (1 + tanh((V(clk, vss) - 0.5 * vdv) / vsm));
    // master-slave hold of vin (node voltages in V, 1 F normalised)
    I(m) <+ ddt(ttrack * V(m)) + (1 - en) * (V(m) - V(vin, vss)) + 1e-9 * V(m);
    I(s) <+ ddt(ttrack * V(s)) + en * (V(s) - V(m)) + 1e-9 * V(s);
    q = V(vrefh, vrefl) / 8;
    t1 = 0.5 * (1 + tanh((V(s) - V(vrefl, vss) - 1 * q - dt1) / vstep));
    t2 = 0.5 * (1 + tanh((V(s) - V(vrefl, vss) - 2 * q - dt2) / vstep));
    t3 = 0.5 * (1 + tanh((V(s) - V(vrefl, vss) - 3 * q - dt3) / vstep));
    t4 = 0.5 * (1 + tanh((V(s) - V(vrefl, vss) - 4 * q - dt4) / vstep));
    t5 = 0.5 * (1 + tanh((V(s) - V(vrefl, vss) - 5 * q - dt5) / vstep));
    t6 = 0.5 * (1 + tanh((V(s) - V(vrefl, vss) - 6 * q - dt6) / vstep));
    t7 = 0.5 * (1 + tanh((V(s) - V(vrefl, vss) - 7 * q - dt7) / vstep));
    bb2 = t4;
    bb1 = t6 + t2 * (1 - t4);
    bb0 = t7 + t5 * (1 - t6) + t3 * (1 - t4) + t1 * (1 - t2);
    if (bb1 > 1) bb1 = 1;
    if (bb0 > 1) bb0 = 1;
    // delay: 3-stage RC per bit (50 % delay ~ 2.67 RC)
    tc = td / 2.67;
    I(o2a) <+ ddt(tc * V(o2a)) + V(o2a) - bb2;
    I(o2b) <+ ddt(tc * V(o2b)) + V(o2b) - V(o2a);
    I(o2) <+ ddt(tc * V(o2)) + V(o2) - V(o2b);
    I(o1a) <+ ddt(tc * V(o1a)) + V(o1a) - bb1;
    I(o1b) <+ ddt(tc * V(o1b)) + V(o1b) - V(o1a);
    I(o1) <+ ddt(tc * V(o1)) + V(o1) - V(o1b);
    I(o0a) <+ ddt(tc * V(o0a)) + V(o0a) - bb0;
    I(o0b) <+ ddt(tc * V(o0b)) + V(o0b) - V(o0a);
    I(o0) <+ ddt(tc * V(o0)) + V(o0) - V(o0b);
    // outputs: ideal levels through 1 kohm (drive), inputs draw nothing but rin
    I(b2, vss) <+ (V(b2, vss) - vdv * V(o2)) / 1e3;
    I(b1, vss) <+ (V(b1, vss) - vdv * V(o1)) / 1e3;
    I(b0, vss) <+ (V(b0, vss) - vdv * V(o0)) / 1e3;
    I(vin, vss) <+ V(vin, vss) / rin;
    I(vrefh, vrefl) <+ V(vrefh, vrefl) / rin;
    I(clk, vss) <+ V(clk, vss) / rin;
  end
endmodule
