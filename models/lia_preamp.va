// ============================================================================
// lia_preamp.va  Preamplifier behavioural model
// ============================================================================
//
// Gain and poles follow the folded-cascode preamplifier (Lock-in Amplifier
// Architecture, section 3): a flat gain, a dominant pole switched by the bw
// pin and a second pole. Input noise is a white floor with a 1/f corner, referred
// to the input, and the differential output saturates smoothly at +-vclip.

`include "disciplines.vams"
`include "constants.vams"

module lia_preamp_model(vdd, vss, inp, inn, outp, outn, bw);
  inout vdd, vss, inp, inn, outp, outn, bw;
  electrical vdd, vss, inp, inn, outp, outn, bw;
  electrical noise_in, pole1, pole2;

  parameter real gain      = 100    from (0:inf);
  parameter real f_bw0     = 100e3  from (0:inf);
  parameter real f_bw1     = 1e6    from (0:inf);
  parameter real f_second  = 10e6   from (0:inf);
  parameter real vn_white  = 10e-9  from [0:inf);
  parameter real f_flicker = 1e3    from [0:inf);
  parameter real vos       = 0;
  parameter real vclip     = 0.5    from (0:inf);
  parameter real vocm      = 0.9;
  parameter real knee      = 0.01   from (0:inf);
  parameter real v_logic   = 0.05   from (0:inf);

  real select, f_dominant, vin, vd, upper, lower;

  analog function real softplus;
    input x;
    real x;
    softplus = max(x, 0) + ln(1 + exp(-abs(x)));
  endfunction

  analog begin
    // bandwidth pin
    select     = 0.5 * (1 + tanh((V(bw, vss) - 0.5 * V(vdd, vss)) / v_logic));
    f_dominant = f_bw0 * pow(f_bw1 / f_bw0, select);

    // input noise on a 1 Ohm node
    I(noise_in) <+ V(noise_in);
    I(noise_in) <+ white_noise(vn_white * vn_white, "white");
    I(noise_in) <+ flicker_noise(vn_white * vn_white * f_flicker, 1, "flicker");
    vin = V(inp, inn) + vos + V(noise_in);

    // dominant and second poles
    I(pole1) <+ V(pole1) - gain * vin;
    I(pole1) <+ ddt(V(pole1)) / (2 * `M_PI * f_dominant);
    I(pole2) <+ V(pole2) - V(pole1);
    I(pole2) <+ ddt(V(pole2)) / (2 * `M_PI * f_second);

    // output clipping
    upper = softplus((V(pole2) - vclip) / knee);
    lower = softplus((-vclip - V(pole2)) / knee);
    vd    = V(pole2) - knee * upper + knee * lower;

    V(outp, vss) <+ vocm + 0.5 * vd;
    V(outn, vss) <+ vocm - 0.5 * vd;
  end
endmodule
