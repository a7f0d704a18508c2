// tilecount channel model

`include "disciplines.vams"

module tilecount_model(vdd, vss, in, inj, vinj, code0, code1, code2, code3, out);
  inout vdd, vss, in, inj, vinj, code0, code1, code2, code3, out;
  electrical vdd, vss, in, inj, vinj, code0, code1, code2, code3, out;
  electrical filtered, amp, follow, state;

  // amplifier
  parameter real gain = 9e13 from (0:inf);          // peak-free charge gain G/Cf, V/C
  parameter real tau_rise = 5e-9 from (0:inf);      // first-order rise, s
  parameter real return_rate = 8e5 from (0:inf);           // Krummenacher return I_K/(2 Cf), V/s
  parameter real vlin = 0.08 from (0:inf);          // Krummenacher linear range, V

  // threshold, above the amplifier's rest level
  parameter real vth = 5e-3;                        // global threshold, V
  parameter real voff = 0;                          // comparator offset, V
  parameter real step0 = 1.4e-3;                    // DAC steps, V
  parameter real step1 = 2.8e-3;
  parameter real step2 = 5.6e-3;
  parameter real step3 = 11.2e-3;

  // comparator input pair, which couples amp onto the threshold node through its tail
  parameter real couple = 0.1 from [0:1);            // share of a fast step of amp seen on the threshold
  parameter real tau_couple = 30e-9 from (0:inf);   // decay of that share through R_BL, s

  // comparator
  parameter real tau_comp = 10e-9 from (0:inf);     // integrating state, s
  parameter real vs_comp = 5e-3 from (0:inf);       // input range of the state, V
  parameter real sharpness = 0.02 from (0:inf);     // output edge in units of the state

  // test charge and detector node
  parameter real cinj = 3e-15 from [0:inf);         // effective injection capacitance, F
  parameter real gin = 1e-3 from (0:inf);           // conductance that holds in at rest, S
  parameter real vin_rest = 0.45 from (0:inf);      // in below vdd, V
  parameter real rout = 1e3 from (0:inf);           // output resistance, ohm

  // Currents are carried as volts on filtered (1 V per uA), and time derivatives are scaled by
  // 1 ns, so that every internal equation has values near unity for the solver's tolerances.
  localparam real rscale = 1e6;
  localparam real tscale = 1e-9;

  real half, far, hit, b0, b1, b2, b3, threshold;

  analog begin
    half = V(vdd, vss) / 2;

    // detector current, electrons into in counted positive
    I(in, vss) <+ gin * (V(in, vss) - (V(vdd, vss) - vin_rest));
    hit = gin * ((V(vdd, vss) - vin_rest) - V(in, vss));

    // far plate of Cinj, at vinj while inj is low and at vss while it is high
    far = V(vinj, vss) * 0.5 * (1 - tanh((V(inj, vss) - half) / 0.05));

    // rise of the amplifier
    I(filtered) <+ V(filtered) - rscale * hit + rscale * cinj * ddt(far) + ddt(tau_rise * V(filtered));

    // integration on Cf and Krummenacher return
    I(amp) <+ tscale * (ddt(V(amp)) - gain * V(filtered) / rscale + return_rate * tanh(V(amp) / vlin));

    // code bits and threshold
    b0 = 0.5 * (1 + tanh((V(code0, vss) - half) / 0.02));
    b1 = 0.5 * (1 + tanh((V(code1, vss) - half) / 0.02));
    b2 = 0.5 * (1 + tanh((V(code2, vss) - half) / 0.02));
    b3 = 0.5 * (1 + tanh((V(code3, vss) - half) / 0.02));
    threshold = vth + voff + b0 * step0 + b1 * step1 + b2 * step2 + b3 * step3;

    // share of amp that the input pair pushes onto the threshold node until R_BL drains it
    I(follow) <+ V(follow) - V(amp) + ddt(tau_couple * V(follow));
    threshold = threshold + couple * (V(amp) - V(follow));

    // comparator state that integrates the overdrive
    I(state) <+ V(state) - tanh((V(amp) - threshold) / vs_comp) + ddt(tau_comp * V(state));

    // rail-to-rail output
    I(out, vss) <+ (V(out, vss) - half * (1 + tanh(V(state) / sharpness))) / rout;
  end
endmodule
