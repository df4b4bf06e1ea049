// luzquad signal path model

`include "constants.vams"
`include "disciplines.vams"

module luzquad_model(vdd, vss, inp, inn, rampp, rampn, chop, outip, outin, outqp, outqn,
                     index4, index3, index2, index1, index0,
                     phase5, phase4, phase3, phase2, phase1, phase0,
                     quad4, quad3, quad2, quad1, quad0,
                     qgain4, qgain3, qgain2, qgain1, qgain0);

inout vdd, vss, inp, inn, rampp, rampn, chop, outip, outin, outqp, outqn;
inout index4, index3, index2, index1, index0, phase5, phase4, phase3, phase2, phase1, phase0;
inout quad4, quad3, quad2, quad1, quad0, qgain4, qgain3, qgain2, qgain1, qgain0;
electrical vdd, vss, inp, inn, rampp, rampn, chop, outip, outin, outqp, outqn;
electrical index4, index3, index2, index1, index0, phase5, phase4, phase3, phase2, phase1, phase0;
electrical quad4, quad3, quad2, quad1, quad0, qgain4, qgain3, qgain2, qgain1, qgain0;
electrical vi, vq;

// logic inputs
parameter real threshold = 0.6;
parameter real logic_width = 0.02 from (0:inf);

// V/I converter: Is = gm v + g3 v^3 on every core tail
parameter real gm = 24.87e-6;
parameter real g3 = 0.154e-6;
parameter real i0 = 19.75e-6 from (0:inf);

// shapers at the trimmed codes; the defaults are the fit at tt
parameter real alpha = 2.9 from (0:inf);
parameter real beta = 930 from (0:inf);
parameter real itap = 19.23e-6 from (0:inf);
parameter real rstring = 1.76 from [0:inf);
parameter real span = 1.312 from (0:inf);
parameter real span_error = 0 from (-0.5:0.5);
parameter real shaper_gain = 1.0;
parameter real sine_phase = 0;
parameter real skew = 0;
parameter real ratio = 1.0;
parameter real imbalance_i = 0;
parameter real imbalance_q = 0;

// trimmed codes and the step of each code
parameter real index_trim = 16;
parameter real phase_trim = 32;
parameter real quad_trim = 16;
parameter real qgain_trim = 16;
parameter real index_step = 0.296;
parameter real phase_step = 0.096;
parameter real quad_step = 0.258;
parameter real qgain_step = 0.390625;

// I/V amplifiers: transimpedance, R parallel C pole, static offsets
parameter real rt = 215.8e3;
parameter real tau = 2.13e-6 from [0:inf);
parameter real offset_i = 0;
parameter real offset_q = 0;

parameter real idd = 1.28e-3;

real c, v, is, index, phase, quad, qgain, scale, period, index_now, x_sine, x_cosine;
real tail_plus, tail_minus, sine, cosine, load, forward, gain_q, current_i, current_q;

// Logic level of a pin against the threshold, smooth so that the solver sees no step
analog function real level;
    input volts, threshold, width;
    real volts, threshold, width;
    begin
        level = 1.0 / (1.0 + exp(-(volts - threshold) / width));
    end
endfunction

// Share of the ladder's current drawn at position k that drops at position j, in units of R;
// the ladder ends return to the ramp pins through strings of rstring R
analog function real green;
    input j, k, rstring;
    real j, k, rstring;
    real near, far, length;
    begin
        near = min(j, k) + rstring;
        far = max(j, k) + rstring;
        length = 5.0 + 2.0 * rstring;
        green = near * (length - far) / length;
    end
endfunction

// Gilbert sum of six positions on one ladder. x is the ladder angle in radians (the vertex of
// the base voltages sits at position 2.5 + x/pi), alpha = I R/VT, load is the base current of
// both cores over one tap current. Returns the alternating sum of the collector shares.
analog function real gilbert;
    input x, alpha, load, rstring;
    real x, alpha, load, rstring;
    real u0, u1, u2, u3, u4, u5, w0, w1, w2, w3, w4, w5, top, total;
    integer pass;
    begin
        w0 = 0; w1 = 0; w2 = 0; w3 = 0; w4 = 0; w5 = 0;
        for (pass = 0; pass < 3; pass = pass + 1) begin
            // base voltages over VT: tap-current roof, ramp slope, base-current drop
            u0 = alpha * (0.0 - 2.5 * x / `M_PI);
            u1 = alpha * (2.0 - 1.5 * x / `M_PI);
            u2 = alpha * (3.0 - 0.5 * x / `M_PI);
            u3 = alpha * (3.0 + 0.5 * x / `M_PI);
            u4 = alpha * (2.0 + 1.5 * x / `M_PI);
            u5 = alpha * (0.0 + 2.5 * x / `M_PI);
            u0 = u0 - alpha * load * (green(0, 0, rstring) * w0 + green(0, 1, rstring) * w1 + green(0, 2, rstring) * w2
                                      + green(0, 3, rstring) * w3 + green(0, 4, rstring) * w4 + green(0, 5, rstring) * w5);
            u1 = u1 - alpha * load * (green(1, 0, rstring) * w0 + green(1, 1, rstring) * w1 + green(1, 2, rstring) * w2
                                      + green(1, 3, rstring) * w3 + green(1, 4, rstring) * w4 + green(1, 5, rstring) * w5);
            u2 = u2 - alpha * load * (green(2, 0, rstring) * w0 + green(2, 1, rstring) * w1 + green(2, 2, rstring) * w2
                                      + green(2, 3, rstring) * w3 + green(2, 4, rstring) * w4 + green(2, 5, rstring) * w5);
            u3 = u3 - alpha * load * (green(3, 0, rstring) * w0 + green(3, 1, rstring) * w1 + green(3, 2, rstring) * w2
                                      + green(3, 3, rstring) * w3 + green(3, 4, rstring) * w4 + green(3, 5, rstring) * w5);
            u4 = u4 - alpha * load * (green(4, 0, rstring) * w0 + green(4, 1, rstring) * w1 + green(4, 2, rstring) * w2
                                      + green(4, 3, rstring) * w3 + green(4, 4, rstring) * w4 + green(4, 5, rstring) * w5);
            u5 = u5 - alpha * load * (green(5, 0, rstring) * w0 + green(5, 1, rstring) * w1 + green(5, 2, rstring) * w2
                                      + green(5, 3, rstring) * w3 + green(5, 4, rstring) * w4 + green(5, 5, rstring) * w5);

            // collector shares of one emitter-coupled group
            top = max(max(max(u0, u1), max(u2, u3)), max(u4, u5));
            w0 = exp(u0 - top); w1 = exp(u1 - top); w2 = exp(u2 - top);
            w3 = exp(u3 - top); w4 = exp(u4 - top); w5 = exp(u5 - top);
            total = w0 + w1 + w2 + w3 + w4 + w5;
            w0 = w0 / total; w1 = w1 / total; w2 = w2 / total;
            w3 = w3 / total; w4 = w4 / total; w5 = w5 / total;
        end
        gilbert = w0 - w1 + w2 - w3 + w4 - w5;
    end
endfunction

analog begin
    // codes and chop state from the pins
    index = 16 * level(V(index4, vss), threshold, logic_width) + 8 * level(V(index3, vss), threshold, logic_width)
          + 4 * level(V(index2, vss), threshold, logic_width) + 2 * level(V(index1, vss), threshold, logic_width)
          + level(V(index0, vss), threshold, logic_width);
    phase = 32 * level(V(phase5, vss), threshold, logic_width) + 16 * level(V(phase4, vss), threshold, logic_width)
          + 8 * level(V(phase3, vss), threshold, logic_width) + 4 * level(V(phase2, vss), threshold, logic_width)
          + 2 * level(V(phase1, vss), threshold, logic_width) + level(V(phase0, vss), threshold, logic_width);
    quad = 16 * level(V(quad4, vss), threshold, logic_width) + 8 * level(V(quad3, vss), threshold, logic_width)
         + 4 * level(V(quad2, vss), threshold, logic_width) + 2 * level(V(quad1, vss), threshold, logic_width)
         + level(V(quad0, vss), threshold, logic_width);
    qgain = 16 * level(V(qgain4, vss), threshold, logic_width) + 8 * level(V(qgain3, vss), threshold, logic_width)
          + 4 * level(V(qgain2, vss), threshold, logic_width) + 2 * level(V(qgain1, vss), threshold, logic_width)
          + level(V(qgain0, vss), threshold, logic_width);
    c = 1.0 - 2.0 * level(V(chop, vss), threshold, logic_width);

    // input chopper and V/I converter
    v = c * V(inp, inn);
    is = gm * v + g3 * v * v * v;
    tail_plus = i0 + is;
    tail_minus = i0 - is;

    // INDEX scales the tap currents, so alpha and the ladder's period against the ramp
    scale = 1.0 + index_step / 100.0 * (index - index_trim);
    index_now = alpha * scale;
    period = span / (1.0 + span_error) * scale;
    load = 2.0 * i0 / (beta * itap * scale);

    // ladder angles: PHASE turns the sine back, QUAD turns the cosine ahead
    x_sine = 2.0 * `M_PI * V(rampp, rampn) / period
           + `M_PI / 180.0 * (sine_phase - phase_step * (phase - phase_trim));
    x_cosine = 2.0 * `M_PI * V(rampp, rampn) / period + `M_PI / 2.0
             + `M_PI / 180.0 * (sine_phase + skew + quad_step * (quad - quad_trim));
    sine = shaper_gain * gilbert(x_sine, index_now, load, rstring);
    cosine = shaper_gain * gilbert(x_cosine, index_now, load, rstring);

    // cores A and B cross-connected, so I0 cancels and their imbalance is left; output swap
    forward = beta / (beta + 1.0);
    gain_q = ratio * (1.0 + qgain_step / 100.0 * (qgain - qgain_trim));
    current_i = c * forward * (tail_plus * (sine + imbalance_i / 2.0) - tail_minus * (sine - imbalance_i / 2.0));
    current_q = c * forward * gain_q * (tail_plus * (cosine + imbalance_q / 2.0) - tail_minus * (cosine - imbalance_q / 2.0));

    // I/V amplifiers with the R parallel C pole
    I(vi) <+ V(vi) + tau * ddt(V(vi)) - (rt * current_i + offset_i);
    I(vq) <+ V(vq) + tau * ddt(V(vq)) - (rt * current_q + offset_q);
    V(outip, vss) <+ 0.5 * V(vdd, vss) + 0.5 * V(vi);
    V(outin, vss) <+ 0.5 * V(vdd, vss) - 0.5 * V(vi);
    V(outqp, vss) <+ 0.5 * V(vdd, vss) + 0.5 * V(vq);
    V(outqn, vss) <+ 0.5 * V(vdd, vss) - 0.5 * V(vq);

    I(vdd, vss) <+ idd;
end

endmodule
