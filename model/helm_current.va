// helm_current: behavioural model of the 7-bit bipolar current DAC.
//
// Equations (all voltages to vss):
//   bit_K  = 0.5 * (1 + tanh((V(bK) - V(vdd)/2) / v_smooth)),  K = 0..6
//   code   = sum of bit_K * 2^K                     (0..127, zero at 64)
//   range  = 0.5 * (1 + tanh((V(rng) - V(vdd)/2) / v_smooth))   (1 = high range)
//   i_ref  = g_iref * (V(vdd, iref) - v_iref)       current out of iref, a linearised
//                                                   diode to vdd
//   i_u    = i_unit * i_ref / i_ref_nom             unit current follows the reference
//   half   = 0.5 * (1 + tanh((code - 64) / 0.1))    1 above code 64, 0 below
//   gain   = (1 - range) * (half * gain_low_pos  + (1 - half) * gain_low_neg)
//          +      range  * (half * gain_high_pos + (1 - half) * gain_high_neg)
//   i_zero = (1 - range) * i_zero_low + range * i_zero_high
//   g_out  = (1 - range) * g_out_low  + range * g_out_high
//   I_out  = gain * (code - 64) * i_u + i_zero + g_out * (V(iout) - v_out_ref)
//
// I_out flows into the iout pin: above code 64 the IP sinks current from the summing
// node, below it sources current into it. The code and range pins draw no current;
// the supply pins draw no current of their own (vdd only returns i_ref, vss only I_out).
// The defaults are the ideal IP; the parameters of a corner come from block simulations.

`include "disciplines.vams"

module helm_current(vdd, vss, iref, b6, b5, b4, b3, b2, b1, b0, rng, iout);
    inout vdd, vss, iref, b6, b5, b4, b3, b2, b1, b0, rng, iout;
    electrical vdd, vss, iref, b6, b5, b4, b3, b2, b1, b0, rng, iout;

    parameter real i_unit        = 1e-6  from (0:inf);     // A, unit current at i_ref_nom
    parameter real i_ref_nom     = 10e-6 from (0:inf);     // A, nominal reference current
    parameter real v_iref        = 0.9   from (0:inf);     // V, iref diode drop below vdd
    parameter real g_iref        = 1e-4  from (0:inf);     // S, iref diode conductance
    parameter real gain_low_pos  = 1     from (0:inf);     // 1, per unit current per code, low range, code > 64
    parameter real gain_low_neg  = 1     from (0:inf);     // 1, same, low range, code < 64
    parameter real gain_high_pos = 5     from (0:inf);     // 1, same, high range, code > 64
    parameter real gain_high_neg = 5     from (0:inf);     // 1, same, high range, code < 64
    parameter real i_zero_low    = 0     from (-inf:inf);  // A, output current at code 64, low range
    parameter real i_zero_high   = 0     from (-inf:inf);  // A, output current at code 64, high range
    parameter real g_out_low     = 0     from [0:inf);     // S, output conductance, low range
    parameter real g_out_high    = 0     from [0:inf);     // S, output conductance, high range
    parameter real v_out_ref     = 1.65  from [0:inf);     // V, iout voltage at which g_out adds nothing
    parameter real v_smooth      = 0.05  from (0:inf);     // V, width of the logic decode

    real vmid, code, range, i_ref, i_u, half, gain, i_zero, g_out;

    analog begin
        vmid = V(vdd, vss) / 2;
        code = 1  * 0.5 * (1 + tanh((V(b0, vss) - vmid) / v_smooth))
             + 2  * 0.5 * (1 + tanh((V(b1, vss) - vmid) / v_smooth))
             + 4  * 0.5 * (1 + tanh((V(b2, vss) - vmid) / v_smooth))
             + 8  * 0.5 * (1 + tanh((V(b3, vss) - vmid) / v_smooth))
             + 16 * 0.5 * (1 + tanh((V(b4, vss) - vmid) / v_smooth))
             + 32 * 0.5 * (1 + tanh((V(b5, vss) - vmid) / v_smooth))
             + 64 * 0.5 * (1 + tanh((V(b6, vss) - vmid) / v_smooth));
        range = 0.5 * (1 + tanh((V(rng, vss) - vmid) / v_smooth));

        i_ref = g_iref * (V(vdd, iref) - v_iref);
        I(vdd, iref) <+ i_ref;
        i_u = i_unit * i_ref / i_ref_nom;

        half = 0.5 * (1 + tanh((code - 64) / 0.1));
        gain = (1 - range) * (half * gain_low_pos + (1 - half) * gain_low_neg)
             + range * (half * gain_high_pos + (1 - half) * gain_high_neg);
        i_zero = (1 - range) * i_zero_low + range * i_zero_high;
        g_out = (1 - range) * g_out_low + range * g_out_high;

        I(iout, vss) <+ gain * (code - 64) * i_u + i_zero + g_out * (V(iout, vss) - v_out_ref);
    end
endmodule
