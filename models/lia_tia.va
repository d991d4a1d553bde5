// ============================================================================
// lia_tia.va  Transimpedance amplifier behavioural model
// ============================================================================
//
// A virtual ground at vcm, R_f with one pole, and an output held smoothly
// between out_min and out_max. Current drawn out of the input raises out.

`include "disciplines.vams"
`include "constants.vams"

module lia_tia_model(vss, in, out, vcm);
  inout vss, in, out, vcm;
  electrical vss, in, out, vcm;
  electrical pole;

  parameter real r_f        = 100e3  from (0:inf);
  parameter real f_pole     = 1e6    from (0:inf);
  parameter real out_max    = 1.5;
  parameter real out_min    = 0.3;
  parameter real out_offset = 0;
  parameter real r_in       = 1      from (0:inf);
  parameter real knee       = 0.01   from (0:inf);

  real drawn, vo, upper, lower;

  analog function real softplus;
    input x;
    real x;
    softplus = max(x, 0) + ln(1 + exp(-abs(x)));
  endfunction

  analog begin
    // virtual ground
    I(in, vcm) <+ V(in, vcm) / r_in;
    drawn = -V(in, vcm) / r_in;

    // transimpedance and pole
    I(pole) <+ V(pole) - (out_offset + r_f * drawn);
    I(pole) <+ ddt(V(pole)) / (2 * `M_PI * f_pole);

    // output swing
    vo    = V(vcm, vss) + V(pole);
    upper = softplus((vo - out_max) / knee);
    lower = softplus((out_min - vo) / knee);
    V(out, vss) <+ vo - knee * upper + knee * lower;
  end
endmodule
