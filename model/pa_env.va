// Equivalent-baseband model of the 2.45 GHz class E PA
//
//   a_in   = V(in)                       available input amplitude, P_avail = a_in^2 / (2 rload)
//   a_x    = max(a_in - a_th, 0)         drive above the switching threshold
//   g      = gain0 * exp(gain_v dV + gain_t dT)
//   a_sat  = asat0 * exp(asat_v dV + asat_t dT)
//   a_out  = g a_x / (1 + (g a_x / a_sat)^(2 p))^(1 / (2 p))         Rapp AM-AM
//   p_out  = a_out^2 / (2 rload)
//   eta    = eta0 * exp(eta_v dV + eta_t dT)
//   p_dc   = pdc_q + p_out / eta
//   V(out) = a_out,   I(vdd) = p_dc / V(vdd)
//
// with dV = V(vdd) - vnom and dT the temperature above tnom. All amplitudes are peak volts.

`include "disciplines.vams"

module pa_env(in, out, vdd, vss);
    inout in, out, vdd, vss;
    electrical in, out, vdd, vss;

    parameter real gain0 = 5.0 from (0:inf);
    parameter real asat0 = 1.6 from (0:inf);
    parameter real p = 2.0 from [0.5:inf);
    parameter real a_th = 0.0 from [0:inf);
    parameter real gain_v = 0.0;
    parameter real gain_t = 0.0;
    parameter real asat_v = 0.0;
    parameter real asat_t = 0.0;
    parameter real pdc_q = 5e-3 from [0:inf);
    parameter real eta0 = 0.5 from (0:inf);
    parameter real eta_v = 0.0;
    parameter real eta_t = 0.0;
    parameter real vnom = 1.8 from (0:inf);
    parameter real tnom = 27.0;
    parameter real rload = 50.0 from (0:inf);
    // supply below which the current stops rising, so an unpowered start does not divide by zero
    parameter real vmin = 0.1 from (0:inf);

    real a_in, a_x, dv, dt, g, a_sat, x, a_out, p_out, eta, p_dc;

    analog begin
        a_in = V(in, vss);
        dv = V(vdd, vss) - vnom;
        dt = $temperature - 273.15 - tnom;

        g = gain0 * exp(gain_v * dv + gain_t * dt);
        a_sat = asat0 * exp(asat_v * dv + asat_t * dt);
        a_x = max(a_in - a_th, 0.0);
        x = g * a_x / a_sat;
        a_out = g * a_x / pow(1.0 + pow(x, 2.0 * p), 1.0 / (2.0 * p));

        p_out = a_out * a_out / (2.0 * rload);
        eta = eta0 * exp(eta_v * dv + eta_t * dt);
        p_dc = pdc_q + p_out / eta;

        V(out, vss) <+ a_out;
        I(vdd, vss) <+ p_dc / max(V(vdd, vss), vmin);
    end
endmodule
