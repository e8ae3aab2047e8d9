// ------------------------------------------------------------------------------
// pga_channel.va    behavioural model of one PGA channel
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Differential signals are carried as one voltage on an internal node. The
// attenuator's resistors are thermal. Every other resistor and capacitor written
// below is noiseless, so the rest of the noise is the white input-referred
// density of each stage. Each pair is a square-law pair inside its
// degeneration, and its gate-source difference is solved on its own internal
// node (p1, p2, p3, po).
module pga_channel_model(inp, inn, outp, outn, code0, code1, code2, code3, att, dcoc, vdd, vss);
  inout inp, inn, outp, outn;
  input code0, code1, code2, code3, att, dcoc, vdd, vss;
  electrical inp, inn, outp, outn, code0, code1, code2, code3, att, dcoc, vdd, vss;
  electrical gp, gn, x1, x2, x3, n1, n2, n3, no, p1, p2, p3, po, loop1;

  // attenuator: series resistor a side, the shunt across stage 1's gates (both
  // halves and the switch between them) and the bypass switch a side
  parameter real rs  = 199    from (0:inf);
  parameter real rsh = 134    from (0:inf);
  parameter real rby = 14     from (0:inf);

  // stage-1 gates
  parameter real vin_dc = 0.6    from (0:inf);
  parameter real rin    = 70e3   from (0:inf);
  parameter real cin    = 100e-15 from [0:inf);

  // gain stage 1: pair gm, load, load capacitance, array segments, noise factor,
  // and the current a side at which one side of the pair turns off
  parameter real gm1  = 20e-3  from (0:inf);
  parameter real rl1  = 290    from (0:inf);
  parameter real cl1  = 0.3e-12 from (0:inf);
  parameter real g1_0 = 2e-3   from (0:inf);
  parameter real g1_1 = 1e-3   from [0:inf);
  parameter real g1_2 = 2e-3   from [0:inf);
  parameter real g1_3 = 3e-3   from [0:inf);
  parameter real g1_4 = 6e-3   from [0:inf);
  parameter real g1_5 = 20e-3  from [0:inf);
  parameter real gamma1 = 1    from [0:inf);
  parameter real ilim1  = 1.75e-3 from (0:inf);

  // gain stage 2
  parameter real gm2  = 20e-3  from (0:inf);
  parameter real rl2  = 290    from (0:inf);
  parameter real cl2  = 0.3e-12 from (0:inf);
  parameter real g2_0 = 2e-3   from (0:inf);
  parameter real g2_1 = 1e-3   from [0:inf);
  parameter real g2_2 = 2e-3   from [0:inf);
  parameter real g2_3 = 3e-3   from [0:inf);
  parameter real g2_4 = 6e-3   from [0:inf);
  parameter real g2_5 = 20e-3  from [0:inf);
  parameter real gamma2 = 1    from [0:inf);
  parameter real ilim2  = 1.75e-3 from (0:inf);

  // gain stage 3
  parameter real gm3  = 20e-3  from (0:inf);
  parameter real rl3  = 290    from (0:inf);
  parameter real cl3  = 0.3e-12 from (0:inf);
  parameter real g3_0 = 2e-3   from (0:inf);
  parameter real g3_1 = 1e-3   from [0:inf);
  parameter real g3_2 = 2e-3   from [0:inf);
  parameter real g3_3 = 3e-3   from [0:inf);
  parameter real g3_4 = 6e-3   from [0:inf);
  parameter real g3_5 = 20e-3  from [0:inf);
  parameter real gamma3 = 1    from [0:inf);
  parameter real ilim3  = 1.75e-3 from (0:inf);

  // interstage couplings, transfer at 10 MHz
  parameter real k1 = 1        from (0:inf);
  parameter real k2 = 1        from (0:inf);
  parameter real k3 = 1        from (0:inf);

  // offset loop: lower corner of stage 1's output and its 10 MHz transfer
  // with dcoc high, at settings 0 and 5
  parameter real fdcoc_0 = 200e3  from (0:inf);
  parameter real fdcoc_5 = 200e3  from (0:inf);
  parameter real kdcoc_0 = 1      from (0:inf);
  parameter real kdcoc_5 = 1      from (0:inf);

  // output stage: pair gm, degeneration, back-termination, limit, noise
  parameter real gmo    = 100e-3 from (0:inf);
  parameter real go     = 0.1    from (0:inf);
  parameter real ro     = 50     from (0:inf);
  parameter real co     = 1e-12  from [0:inf);
  parameter real ilimo  = 8e-3   from (0:inf);
  parameter real vout_dc = 0.8;
  parameter real svo    = 1e-18  from [0:inf);

  real half, b0, b1, b2, b3, code, high, loop;
  real gseries, gshunt;
  real s1, s2, s3;
  real ga1, ga2, ga3, gdeg1, gdeg2, gdeg3;
  real sv1, sv2, sv3, kt4, i1, i2, i3, isig;
  real gdeg_low, gdeg_high, share, fdcoc, kdcoc;

  // Array conductance at a setting: segments 0 to s in parallel
  analog function real array_g;
    input s, g0, ga, gb, gc, gd, ge;
    real s, g0, ga, gb, gc, gd, ge;
    begin
      array_g = g0 + (s >= 1 ? ga : 0) + (s >= 2 ? gb : 0) + (s >= 3 ? gc : 0)
                   + (s >= 4 ? gd : 0) + (s >= 5 ? ge : 0);
    end
  endfunction

  // Degenerated pair: gm / (1 + gm R / 2) with R = 1 / G between the sources
  analog function real degenerated;
    input gm, g;
    real gm, g;
    begin
      degenerated = gm / (1 + gm / (2 * g));
    end
  endfunction

  // Square-law pair: signal current a side, gm vd / 2 when small, held at
  // ilim once one side is off
  analog function real pair;
    input vd, gm, ilim;
    real vd, gm, ilim, drive;
    begin
      drive = min(max(gm * vd / (2 * ilim), -sqrt(2)), sqrt(2));
      pair = ilim * drive * sqrt(1 - drive * drive / 4);
    end
  endfunction

  analog begin
    // code pins against half the supply
    half = V(vdd, vss) / 2;
    b0 = V(code0, vss) > half ? 1 : 0;
    b1 = V(code1, vss) > half ? 1 : 0;
    b2 = V(code2, vss) > half ? 1 : 0;
    b3 = V(code3, vss) > half ? 1 : 0;
    code = b0 + 2 * b1 + 4 * b2 + 8 * b3;
    high = V(att, vss) > half ? 1 : 0;
    loop = V(dcoc, vss) > half ? 1 : 0;

    // thermometer split over the stages
    s1 = min(code, 5);
    s2 = min(max(code - 5, 0), 5);
    s3 = max(code - 10, 0);

    // transconductance of each stage at its setting
    ga1 = array_g(s1, g1_0, g1_1, g1_2, g1_3, g1_4, g1_5);
    ga2 = array_g(s2, g2_0, g2_1, g2_2, g2_3, g2_4, g2_5);
    ga3 = array_g(s3, g3_0, g3_1, g3_2, g3_3, g3_4, g3_5);
    gdeg1 = degenerated(gm1, ga1);
    gdeg2 = degenerated(gm2, ga2);
    gdeg3 = degenerated(gm3, ga3);

    // The loop's corner and transfer follow stage 1's degenerated gm between
    // the two fitted settings, as the transistors do within 0.3% and 0.005 dB.
    gdeg_low = degenerated(gm1, g1_0);
    gdeg_high = degenerated(gm1, array_g(5, g1_0, g1_1, g1_2, g1_3, g1_4, g1_5));
    share = (gdeg1 - gdeg_low) / (gdeg_high - gdeg_low);
    fdcoc = fdcoc_0 + share * (fdcoc_5 - fdcoc_0);
    kdcoc = loop ? kdcoc_0 + share * (kdcoc_5 - kdcoc_0) : 1;

    // input-referred densities: pair, array, loads
    kt4 = 4 * `P_K * $temperature;
    sv1 = kt4 * (2 * gamma1 / gm1 + 1 / ga1 + 2 / (gdeg1 * gdeg1 * rl1));
    sv2 = kt4 * (2 * gamma2 / gm2 + 1 / ga2 + 2 / (gdeg2 * gdeg2 * rl2));
    sv3 = kt4 * (2 * gamma3 / gm3 + 1 / ga3 + 2 / (gdeg3 * gdeg3 * rl3));

    // noise nodes, 1 ohm each
    I(n1) <+ V(n1);
    I(n1) <+ white_noise(sv1, "stage1");
    I(n2) <+ V(n2);
    I(n2) <+ white_noise(sv2, "stage2");
    I(n3) <+ V(n3);
    I(n3) <+ white_noise(sv3, "stage3");
    I(no) <+ V(no);
    I(no) <+ white_noise(svo, "output");

    // attenuator: with att high the divider gives rsh / (rsh + 2 rs) unloaded,
    // with att low the bypass shorts the series resistors and the shunt is open
    gseries = 1 / rs + (high ? 0 : 1 / rby);
    gshunt = high ? 1 / rsh : 0;
    I(inp, gp) <+ gseries * V(inp, gp) + white_noise(kt4 * gseries, "series_p");
    I(inn, gn) <+ gseries * V(inn, gn) + white_noise(kt4 * gseries, "series_n");
    I(gp, gn) <+ gshunt * V(gp, gn) + white_noise(kt4 * gshunt, "shunt");

    // stage-1 gates
    I(gp, vss) <+ (V(gp, vss) - vin_dc) / rin + cin * ddt(V(gp, vss));
    I(gn, vss) <+ (V(gn, vss) - vin_dc) / rin + cin * ddt(V(gn, vss));

    // pairs: input = vd + i / G, with G the conductance between the sources
    i1 = pair(V(p1), gm1, ilim1);
    i2 = pair(V(p2), gm2, ilim2);
    i3 = pair(V(p3), gm3, ilim3);
    isig = pair(V(po), gmo, ilimo);
    I(p1) <+ V(p1) + i1 / ga1 - (V(gp, gn) + V(n1));
    I(p2) <+ V(p2) + i2 / ga2 - (k1 * kdcoc * (V(x1) - V(loop1)) + V(n2));
    I(p3) <+ V(p3) + i3 / ga3 - (k2 * V(x2) + V(n3));
    I(po) <+ V(po) + isig / go - (k3 * V(x3) + V(no));

    // gain stages, inverting, one load pole each
    I(x1) <+ 2 * i1 + V(x1) / rl1 + cl1 * ddt(V(x1));
    I(x2) <+ 2 * i2 + V(x2) / rl2 + cl2 * ddt(V(x2));
    I(x3) <+ 2 * i3 + V(x3) / rl3 + cl3 * ddt(V(x3));

    // offset loop: stage 2 sees stage 1's output less its part below the
    // corner, and loop1 stays at zero with dcoc low
    I(loop1) <+ V(loop1) - loop * V(x1) + ddt(V(loop1)) / (2 * `M_PI * fdcoc);

    // output stage
    I(outp, vss) <+ (V(outp, vss) - vout_dc) / ro + co * ddt(V(outp, vss)) + isig;
    I(outn, vss) <+ (V(outn, vss) - vout_dc) / ro + co * ddt(V(outn, vss)) - isig;
  end
endmodule
