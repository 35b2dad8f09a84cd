// Behavioural model of sagpulse from rf_in to rf_out, with its enable.

`include "constants.vams"
`include "disciplines.vams"

module sagpulse_model(rf_in, rf_out, en, ref);
    inout rf_in, rf_out, en, ref;
    electrical rf_in, rf_out, en, ref;

    // STATES
    // Each complex pole pair is one complex state, held as its real and imaginary parts.
    electrical incident;                        // incident wave a1 at rf_in, in volts
    electrical gain_re1, gain_im1, gain_re2, gain_im2, gain_re3, gain_im3;
    electrical match_re1, match_im1, match_re2, match_im2, match_re3, match_im3;
    electrical awake;                           // share of the gain, 0 off and 1 settled
    electrical enable_filtered, kick_rising, kick_lowpass;
    electrical ring_re, ring_im;                // the kick's ringing, one complex state
    electrical gain_filtered;                   // en low-passed, crossing the threshold gain_delay after en
    electrical tail_lag;                        // follows the gain's delayed enable with tail_tau

    // PARAMETERS
    parameter real z0 = 50 from (0:inf);        // reference impedance of the fit
    parameter real omega_scale = 2.5e10 from (0:inf);  // rad/s, divides the poles

    parameter real gain_direct = 0;
    parameter real gain_pole_re1 = -1e10 from (-inf:0);
    parameter real gain_pole_im1 = 0 from [0:inf);
    parameter real gain_residue_re1 = 0;
    parameter real gain_residue_im1 = 0;
    parameter real gain_pole_re2 = -1e10 from (-inf:0);
    parameter real gain_pole_im2 = 0 from [0:inf);
    parameter real gain_residue_re2 = 0;
    parameter real gain_residue_im2 = 0;
    parameter real gain_pole_re3 = -1e10 from (-inf:0);
    parameter real gain_pole_im3 = 0 from [0:inf);
    parameter real gain_residue_re3 = 0;
    parameter real gain_residue_im3 = 0;

    parameter real match_direct = 0;
    parameter real match_pole_re1 = -1e10 from (-inf:0);
    parameter real match_pole_im1 = 0 from [0:inf);
    parameter real match_residue_re1 = 0;
    parameter real match_residue_im1 = 0;
    parameter real match_pole_re2 = -1e10 from (-inf:0);
    parameter real match_pole_im2 = 0 from [0:inf);
    parameter real match_residue_re2 = 0;
    parameter real match_residue_im2 = 0;
    parameter real match_pole_re3 = -1e10 from (-inf:0);
    parameter real match_pole_im3 = 0 from [0:inf);
    parameter real match_residue_re3 = 0;
    parameter real match_residue_im3 = 0;

    parameter real wake_tau = 1e-9 from (0:inf);       // s, gain settling after en rises
    parameter real sleep_tau = 1e-9 from (0:inf);      // s, gain decay after en falls
    parameter real kick_volts = 0;                     // V, output step of the enable kick
    parameter real kick_rise = 1e-10 from (0:inf);     // s
    parameter real kick_decay = 1e-10 from (0:inf);    // s, high-pass onto the 50 ohm load
    parameter real enable_delay = 1e-12 from (0:inf);  // s, from the en crossing to the core's switches
    parameter real enable_threshold = 0.6;             // V
    parameter real enable_capacitance = 0 from [0:inf);  // F, load of the core's enable drivers
    parameter real enable_slope = 2e-3 from (0:inf);   // V, width of the logistic thresholds
    parameter real tail_share = 0 from (-1:1);         // gain above settled at the end of the rise, a share
    parameter real tail_tau = 1e-8 from (0:inf);       // s, decay of that slow tail
    parameter real gain_delay = 1e-12 from (0:inf);    // s, from the en crossing to the gain's rise
    parameter real ring_volts = 0;                     // V, ringing of the kick at rf_out
    parameter real ring_tau = 1e-10 from (0:inf);      // s
    parameter real ring_frequency = 1e9 from (0:inf);  // Hz
    parameter real ring_phase = 0;                     // rad

    real a1, b1, b2, enabled, gain_on, tau, kick_rate;

    analog begin
        a1 = V(incident, ref);

        // MATCH, b1 = S11(s) a1
        // Each state obeys dz/dt = p z + omega_scale a1 with z = x_re + j x_im, and a pair adds
        // 2 Re(r z) / omega_scale to the response.
        I(match_re1, ref) <+ ddt(V(match_re1, ref)) / omega_scale
            - (match_pole_re1 * V(match_re1, ref) - match_pole_im1 * V(match_im1, ref)) / omega_scale - a1;
        I(match_im1, ref) <+ ddt(V(match_im1, ref)) / omega_scale
            - (match_pole_im1 * V(match_re1, ref) + match_pole_re1 * V(match_im1, ref)) / omega_scale;
        I(match_re2, ref) <+ ddt(V(match_re2, ref)) / omega_scale
            - (match_pole_re2 * V(match_re2, ref) - match_pole_im2 * V(match_im2, ref)) / omega_scale - a1;
        I(match_im2, ref) <+ ddt(V(match_im2, ref)) / omega_scale
            - (match_pole_im2 * V(match_re2, ref) + match_pole_re2 * V(match_im2, ref)) / omega_scale;
        I(match_re3, ref) <+ ddt(V(match_re3, ref)) / omega_scale
            - (match_pole_re3 * V(match_re3, ref) - match_pole_im3 * V(match_im3, ref)) / omega_scale - a1;
        I(match_im3, ref) <+ ddt(V(match_im3, ref)) / omega_scale
            - (match_pole_im3 * V(match_re3, ref) + match_pole_re3 * V(match_im3, ref)) / omega_scale;

        b1 = match_direct * a1 + 2 * (
              match_residue_re1 * V(match_re1, ref) - match_residue_im1 * V(match_im1, ref)
            + match_residue_re2 * V(match_re2, ref) - match_residue_im2 * V(match_im2, ref)
            + match_residue_re3 * V(match_re3, ref) - match_residue_im3 * V(match_im3, ref)) / omega_scale;

        // INPUT PORT
        // The port is z0 in series with 2 b1, so that a1 = (V + z0 I) / 2 and b1 = (V - z0 I) / 2.
        I(rf_in, ref) <+ (V(rf_in, ref) - 2 * b1) / z0;
        I(incident, ref) <+ V(incident, ref) - (V(rf_in, ref) - b1);

        // GAIN, b2 = S21(s) a1
        I(gain_re1, ref) <+ ddt(V(gain_re1, ref)) / omega_scale
            - (gain_pole_re1 * V(gain_re1, ref) - gain_pole_im1 * V(gain_im1, ref)) / omega_scale - a1;
        I(gain_im1, ref) <+ ddt(V(gain_im1, ref)) / omega_scale
            - (gain_pole_im1 * V(gain_re1, ref) + gain_pole_re1 * V(gain_im1, ref)) / omega_scale;
        I(gain_re2, ref) <+ ddt(V(gain_re2, ref)) / omega_scale
            - (gain_pole_re2 * V(gain_re2, ref) - gain_pole_im2 * V(gain_im2, ref)) / omega_scale - a1;
        I(gain_im2, ref) <+ ddt(V(gain_im2, ref)) / omega_scale
            - (gain_pole_im2 * V(gain_re2, ref) + gain_pole_re2 * V(gain_im2, ref)) / omega_scale;
        I(gain_re3, ref) <+ ddt(V(gain_re3, ref)) / omega_scale
            - (gain_pole_re3 * V(gain_re3, ref) - gain_pole_im3 * V(gain_im3, ref)) / omega_scale - a1;
        I(gain_im3, ref) <+ ddt(V(gain_im3, ref)) / omega_scale
            - (gain_pole_im3 * V(gain_re3, ref) + gain_pole_re3 * V(gain_im3, ref)) / omega_scale;

        b2 = gain_direct * a1 + 2 * (
              gain_residue_re1 * V(gain_re1, ref) - gain_residue_im1 * V(gain_im1, ref)
            + gain_residue_re2 * V(gain_re2, ref) - gain_residue_im2 * V(gain_im2, ref)
            + gain_residue_re3 * V(gain_re3, ref) - gain_residue_im3 * V(gain_im3, ref)) / omega_scale;

        // WAKE
        // A sharp threshold on a low-passed en crosses enable_delay after en does, which stands in
        // for the delay of the enable drivers without an event function.
        I(enable_filtered, ref) <+ ddt(V(enable_filtered, ref)) / omega_scale
            - (V(en, ref) - V(enable_filtered, ref)) * `M_LN2 / (enable_delay * omega_scale);
        enabled = 1 / (1 + exp(-(V(enable_filtered, ref) - enable_threshold) / enable_slope));
        I(en, ref) <+ ddt(enable_capacitance * V(en, ref));

        // The gain rises gain_delay after en and falls with the kick's delay, since the product
        // turns on with the later of its two thresholds and off with the earlier.
        I(gain_filtered, ref) <+ ddt(V(gain_filtered, ref)) / omega_scale
            - (V(en, ref) - V(gain_filtered, ref)) * `M_LN2 / (gain_delay * omega_scale);
        gain_on = enabled / (1 + exp(-(V(gain_filtered, ref) - enable_threshold) / enable_slope));
        tau = sleep_tau + (wake_tau - sleep_tau) * gain_on;
        I(awake, ref) <+ ddt(V(awake, ref)) / omega_scale - (gain_on - V(awake, ref)) / (tau * omega_scale);

        // ENABLE KICK
        // The buffer's bias step reaches rf_out through Cout. It is modelled as a first-order rise
        // of the delayed enable, high-passed by kick_decay, and it is negative at sleep.
        I(kick_rising, ref) <+ ddt(V(kick_rising, ref)) / omega_scale
            - (enabled - V(kick_rising, ref)) / (kick_rise * omega_scale);
        I(kick_lowpass, ref) <+ ddt(V(kick_lowpass, ref)) / omega_scale
            - (V(kick_rising, ref) - V(kick_lowpass, ref)) / (kick_decay * omega_scale);

        // The slope of the kick's rise drives a pole pair, whose ringing the output's tuned load shows.
        kick_rate = (enabled - V(kick_rising, ref)) / kick_rise;
        I(ring_re, ref) <+ ddt(V(ring_re, ref)) / omega_scale
            - (-V(ring_re, ref) / ring_tau - `M_TWO_PI * ring_frequency * V(ring_im, ref) + kick_rate) / omega_scale;
        I(ring_im, ref) <+ ddt(V(ring_im, ref)) / omega_scale
            - (`M_TWO_PI * ring_frequency * V(ring_re, ref) - V(ring_im, ref) / ring_tau) / omega_scale;

        // SLOW TAIL
        // The kick on g1 decays through Rb after the fast rise, and the gain with it: the gain is
        // 1 + tail_share exp(-t / tail_tau) times its settled value t after the gain's delayed edge.
        I(tail_lag, ref) <+ ddt(V(tail_lag, ref)) / omega_scale - (gain_on - V(tail_lag, ref)) / (tail_tau * omega_scale);

        // OUTPUT
        // A stiff source, because the fitted S21 already holds the 50 ohm and 100 fF of its bench.
        V(rf_out, ref) <+ V(awake, ref) * (1 + tail_share * (gain_on - V(tail_lag, ref))) * b2
            + kick_volts * (V(kick_rising, ref) - V(kick_lowpass, ref))
            + ring_volts * (cos(ring_phase) * V(ring_re, ref) - sin(ring_phase) * V(ring_im, ref));
    end
endmodule
