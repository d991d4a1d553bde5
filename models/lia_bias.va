// ============================================================================
// lia_bias.va  Bias block behavioural model
// ============================================================================

`include "disciplines.vams"

module lia_bias_model(vdd, vss, ibias, vcm);
  inout vdd, vss, ibias, vcm;
  electrical vdd, vss, ibias, vcm;

  parameter real vcm_ratio = 0.5   from (0:1);
  parameter real r_ibias   = 60e3  from (0:inf);

  analog begin
    I(ibias, vss) <+ V(ibias, vss) / r_ibias;
    V(vcm, vss)   <+ vcm_ratio * V(vdd, vss);
  end
endmodule
