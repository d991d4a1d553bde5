// ============================================================================
// lia_transconductor.va  Rectifying transconductor behavioural model
// ============================================================================
//
// I_out = +-2 Vin (8 - D) / (8 R_deg) for code D, as the product
// specification gives it, the sign following the reference. The reference
// and the code pins act through tanh of their voltage, never as switches,
// because the model is compiled for continuous-time simulation.

`include "disciplines.vams"

module lia_transconductor_model(vdd, vss, inp, inn, ref, gain2, gain1, gain0, iout, vb);
  inout vdd, vss, inp, inn, ref, gain2, gain1, gain0, iout, vb;
  electrical vdd, vss, inp, inn, ref, gain2, gain1, gain0, iout, vb;

  parameter real r_deg    = 1.6e3  from (0:inf);
  parameter real i_offset = 0;
  parameter real vb_level = 1.0    from (0:inf);
  parameter real v_ref    = 0.05   from (0:inf);
  parameter real v_logic  = 0.05   from (0:inf);

  real half, steer, code, conductance;

  analog begin
    half = 0.5 * V(vdd, vss);

    // code bits and reference
    code = 4 * 0.5 * (1 + tanh((V(gain2, vss) - half) / v_logic))
         + 2 * 0.5 * (1 + tanh((V(gain1, vss) - half) / v_logic))
         +     0.5 * (1 + tanh((V(gain0, vss) - half) / v_logic));
    steer = tanh((V(ref, vss) - half) / v_ref);

    conductance = 2 * (8 - code) / (8 * r_deg);

    // current into iout, drawn from the tia input
    I(iout, vss) <+ steer * conductance * V(inp, inn) + i_offset;

    V(vb, vss) <+ vb_level;
  end
endmodule
