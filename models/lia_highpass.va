// ============================================================================
// lia_highpass.va  High-pass coupling behavioural model
// ============================================================================
//
// The corner is set by two conductances in parallel: the diode
// pseudo-resistors (f_floor) and the subthreshold device driven from vaj,
// whose conductance rises by e for every v_slope that vaj falls. The
// passband transfer is the divider of the coupling and follower capacitances.

`include "disciplines.vams"
`include "constants.vams"

module lia_highpass_model(vss, inp, inn, outp, outn, vb, vaj);
  inout vss, inp, inn, outp, outn, vb, vaj;
  electrical vss, inp, inn, outp, outn, vb, vaj;
  electrical held;

  parameter real f_floor  = 1      from [0:inf);
  parameter real f_vaj    = 20     from [0:inf);
  parameter real vaj_ref  = 0.42;
  parameter real v_slope  = 0.04   from (0:inf);
  parameter real passband = 0.9    from (0:inf);

  real f_corner, vd;

  analog begin
    f_corner = f_floor + f_vaj * exp((vaj_ref - V(vaj, vss)) / v_slope);

    // held follows the input below the corner
    I(held) <+ V(held) - V(inp, inn);
    I(held) <+ ddt(V(held)) / (2 * `M_PI * f_corner);
    vd = passband * (V(inp, inn) - V(held));

    V(outp, vss) <+ V(vb, vss) + 0.5 * vd;
    V(outn, vss) <+ V(vb, vss) - 0.5 * vd;
  end
endmodule
