`include "constants.vams"
`include "disciplines.vams"

module bodia_model(vdd, vss, inp, inn, vref, ibias, g0, g1, g2, fs, out);
    inout vdd, vss, inp, inn, vref, ibias, g0, g1, g2, fs, out;
    electrical vdd, vss, inp, inn, vref, ibias, g0, g1, g2, fs, out;
    electrical ref, integ, lp, lpd, sense, sensed, noise_in;

    // instrumentation amplifier (V/V): ina_out = ref - gina (inp - inn) + acm_ina (vcm - vref)
    parameter real gina = 10.0 from (0:inf);
    parameter real acm_ina = 0.0;

    // gain stage (V/V), by code g2 g1 g0 = 000, 001, 010, 011, 1xx
    parameter real gpga_1 = 1.0 from (0:inf);
    parameter real gpga_5 = 5.0 from (0:inf);
    parameter real gpga_10 = 10.0 from (0:inf);
    parameter real gpga_50 = 50.0 from (0:inf);
    parameter real gpga_100 = 100.0 from (0:inf);

    // low-pass pole pair; glpf (V/V) is the magnitude of its DC gain, which inverts
    parameter real f0_hz = 150.0 from (0:inf);
    parameter real q = 0.707 from (0:inf);
    parameter real glpf = 1.0 from (0:inf);

    // servo from out - vref to ref: integrator time constant (sense divider included) and the
    // in-band feed-through (V/V) of its lead capacitors
    parameter real tau_servo_s = 500.0 from (0:inf);
    parameter real servo_kp = 0.0;

    // fast settle: integrator time constant from ina_out - vref to ref while fs is high
    parameter real tau_fs_s = 50e-6 from (0:inf);

    // input-referred noise: S(f) = en_white_v^2 (1 + fc_flicker_hz / f), en_white_v in V/sqrt(Hz)
    parameter real en_white_v = 40e-9 from [0:inf);
    parameter real fc_flicker_hz = 1.0 from [0:inf);

    parameter real vos_in_v = 0.0;

    // each stage's output swing (V) and the width of its rounded knees (V)
    parameter real ina_low_v = 0.05;
    parameter real ina_high_v = 1.75;
    parameter real pga_low_v = 0.05;
    parameter real pga_high_v = 1.75;
    parameter real out_low_v = 0.05;
    parameter real out_high_v = 1.75;
    parameter real knee_v = 0.01 from (0:inf);

    // pin currents: out is driven through rout_ohm and ibias is loaded by rbias_ohm, both
    // returning to vss. vdd, inp, inn, vref, the gain pins and fs carry none.
    parameter real rout_ohm = 10.0 from (0:inf);
    parameter real rbias_ohm = 600e3 from (0:inf);

    integer fast;
    real high, rate, vd, vcm, gpga, ina_linear, pga_linear, ina_out, pga_out, out_clip, w0;

    analog function real softplus;
        input u, w;
        real u, w;
        begin
            if (u > 0)
                softplus = u + w * ln(1 + exp(-u / w));
            else
                softplus = w * ln(1 + exp(u / w));
        end
    endfunction

    analog function real clip;
        input v, low, high, w;
        real v, low, high, w;
        begin
            clip = low + softplus(v - low, w) - softplus(v - high, w);
        end
    endfunction

    analog begin
        // gain select
        high = V(vdd, vss) / 2;
        if (V(g2, vss) > high)
            gpga = gpga_100;
        else if (V(g1, vss) > high)
            gpga = (V(g0, vss) > high) ? gpga_50 : gpga_10;
        else
            gpga = (V(g0, vss) > high) ? gpga_5 : gpga_1;

        // input-referred noise across a 1 ohm node
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(en_white_v * en_white_v, "white");
        I(noise_in) <+ flicker_noise(en_white_v * en_white_v * fc_flicker_hz, 1, "flicker");

        // instrumentation amplifier and gain stage
        vd = V(inp, inn) + vos_in_v + V(noise_in);
        vcm = (V(inp) + V(inn)) / 2 - V(vref);
        ina_linear = V(ref) - gina * vd + acm_ina * vcm;
        pga_linear = V(vref) + gpga * (ina_linear - V(vref));
        ina_out = clip(ina_linear, ina_low_v, ina_high_v, knee_v);
        pga_out = clip(V(vref) + gpga * (ina_out - V(vref)), pga_low_v, pga_high_v, knee_v);

        // low-pass: lp'' + (w0 / q) lp' + w0^2 lp = -glpf w0^2 (pga_out - vref), lpd = lp' / w0
        w0 = `M_TWO_PI * f0_hz;
        I(lp) <+ ddt(V(lp)) / w0 - V(lpd);
        I(lpd) <+ ddt(V(lpd)) / w0 + V(lpd) / q + V(lp) + glpf * (pga_out - V(vref));

        // The servo senses a copy of the low-pass fed ahead of every clipping. A clipped stage has
        // no slope, and Newton then finds no DC solution of the integrator, so the copy keeps the
        // operating point a linear problem. Recovery from a clipped output is not modelled.
        I(sense) <+ ddt(V(sense)) / w0 - V(sensed);
        I(sensed) <+ ddt(V(sensed)) / w0 + V(sensed) / q + V(sense) + glpf * (pga_linear - V(vref));

        // output, clipped at the swing
        out_clip = clip(V(vref) + V(lp), out_low_v, out_high_v, knee_v);
        I(out, vss) <+ (V(out) - out_clip) / rout_ohm;

        // servo: ref = vref + integ + servo_kp (out - vref), d(integ)/dt = (out - vref) / tau_servo_s
        // While fs is high, ina_out drives the integrator's m side and its p side is tied to vref,
        // so d(integ)/dt = -(ina_out - vref) / tau_fs_s and the lead's feed-through is shunted.
        // Only the rate switches: a ddt whose coefficient changed with fs would kick integ.
        fast = V(fs, vss) > high;
        if (fast)
            rate = -(ina_out - V(vref)) / tau_fs_s;
        else
            rate = V(sense) / tau_servo_s;
        I(integ) <+ ddt(V(integ)) - rate;
        I(ref) <+ V(ref) - V(vref) - V(integ) - (fast ? 0.0 : servo_kp * V(sense));

        I(ibias, vss) <+ V(ibias, vss) / rbias_ohm;
    end
endmodule
