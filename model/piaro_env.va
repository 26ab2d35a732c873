// piaro_env: complex-envelope behavioural model of the Piaro 4.8 GHz power amplifier.
//
// The ports carry the I and Q of two complex envelopes, V peak, against ground:
//   a = V(i_in)  + j V(q_in)    incident wave at the amplifier's input (50 ohm); no current drawn
//   b = V(i_out) + j V(q_out)   output across the 50 ohm load; ideal voltage sources to ground
//
//   r      = |a|
//   u      = (g0 r / asat)^2                    drive against the input saturation level asat/g0
//   G(r)   = g0 / (1 + u^p)^(1/(2p))            AM-AM (Rapp): |b| = G(r) r
//   v      = u^q
//   phi(r) = (phi2 v + phi4 v^2) / (1 + v^2)    AM-PM, deg: phi2 v at low drive, phi4 in saturation
//   b      = G(r) a exp(j phi(r))
//
// AM-PM may lead or lag (either sign) and turns over near saturation when phi2 and phi4 differ in
// sign or |phi2| > |phi4|. At the defaults the model is a unity-gain linear amplifier.
// The fit that gives the parameters is piaro/envelope.py, with the same closed forms.

`include "constants.vams"
`include "disciplines.vams"

module piaro_env(i_in, q_in, i_out, q_out);
    input i_in, q_in;
    output i_out, q_out;
    electrical i_in, q_in, i_out, q_out;

    parameter real g0   = 1.0 from (0:inf);   // linear voltage gain, V/V
    parameter real asat = 1e9 from (0:inf);   // output saturation amplitude, V peak (default: none)
    parameter real p    = 2.0 from (0:inf);   // Rapp smoothness of the knee, 1
    parameter real phi2 = 0.0;                // AM-PM low-drive coefficient, deg
    parameter real phi4 = 0.0;                // AM-PM phase in hard saturation, deg
    parameter real q    = 1.0 from (0:inf);   // AM-PM exponent: how slowly the phase turns, 1

    real vi, vq, u, up, v, gain, phi;

    analog begin
        vi = V(i_in);
        vq = V(q_in);
        u = g0 * g0 * (vi * vi + vq * vq) / (asat * asat);
        up = (u > 0.0) ? pow(u, p) : 0.0;          // u^p = (g0 r / asat)^(2p); guarded at r = 0
        gain = g0 / pow(1.0 + up, 0.5 / p);
        v = (u > 0.0) ? pow(u, q) : 0.0;           // v = u^q; guarded at r = 0
        phi = `M_PI / 180.0 * (phi2 * v + phi4 * v * v) / (1.0 + v * v);
        V(i_out) <+ gain * (vi * cos(phi) - vq * sin(phi));
        V(q_out) <+ gain * (vi * sin(phi) + vq * cos(phi));
    end
endmodule
