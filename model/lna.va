// Limba behavioural model: 50 ohm input, input noise, cubic, rational S21
`include "disciplines.vams"
`include "constants.vams"

module lna_model(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical sense, shaped;
    electrical x11, x12, y1, x21, x22, y2, x31, x32, y3, x41, x42, y4;

    // ports
    (*type="instance"*) parameter real r_in = 50 from (0:inf);
    (*type="instance"*) parameter real r_out = 24.96713585 from (0:inf);
    (*type="instance"*) parameter real g_reverse = 1e-6;

    // Defaults are the fit of the model bench at typical on the extracted core
    (*type="instance"*) parameter real f_norm = 6e9 from (0:inf);
    (*type="instance"*) parameter real gain = -4.855784227;
    (*type="instance"*) parameter real c3 = 43.29563818;
    // input noise vn^2 = vn_cm2 x^-2 + vn_c0 + vn_c2 x^2 + vn_c4 x^4 in V^2/Hz, x = f/f_norm
    (*type="instance"*) parameter real vn_c0 = 1.990227153e-19 from [0:inf);
    (*type="instance"*) parameter real vn_c2 = 1.243870279e-21 from [0:inf);
    (*type="instance"*) parameter real vn_c4 = 0 from [0:inf);
    (*type="instance"*) parameter real vn_cm2 = 1.056705462e-20 from [0:inf);

    // biquads (b2 p^2 + b1 p + b0)/(p^2 + a1 p + a0), p = s/(2 pi f_norm)
    (*type="instance"*) parameter real a0_1 = 0.01890674347;
    (*type="instance"*) parameter real a1_1 = 0.2278289857;
    (*type="instance"*) parameter real b0_1 = 0.002374168078;
    (*type="instance"*) parameter real b1_1 = 0.06375404991;
    (*type="instance"*) parameter real b2_1 = 1.007553478;
    (*type="instance"*) parameter real a0_2 = 0.3350535322;
    (*type="instance"*) parameter real a1_2 = 0.2854136324;
    (*type="instance"*) parameter real b0_2 = -0.00557058547;
    (*type="instance"*) parameter real b1_2 = 0.3551874935;
    (*type="instance"*) parameter real b2_2 = 0.6248709987;
    (*type="instance"*) parameter real a0_3 = 1.877279613;
    (*type="instance"*) parameter real a1_3 = 0.8681421299;
    (*type="instance"*) parameter real b0_3 = 1.209080052;
    (*type="instance"*) parameter real b1_3 = -0.4718133989;
    (*type="instance"*) parameter real b2_3 = 0.0686054172;
    (*type="instance"*) parameter real a0_4 = 3.962069183;
    (*type="instance"*) parameter real a1_4 = 0.610964738;
    (*type="instance"*) parameter real b0_4 = 3.186286506;
    (*type="instance"*) parameter real b1_4 = 0.1015613986;
    (*type="instance"*) parameter real b2_4 = 0.1635696752;

    real tau, v, top1, top2, top3, top4;

    analog begin
        tau = 1/(2*`M_PI*f_norm);

        // input match and reverse leak
        // The leak keeps S12 off zero, so Rollett's K stays finite on the model.
        I(rfin) <+ V(rfin)/r_in + g_reverse*V(rfout);

        // input noise on a 1 ohm node: the current density is vn^2 in V^2/Hz
        I(sense) <+ V(sense) - V(rfin);
        I(sense) <+ white_noise(vn_c0, "vn_white");
        I(sense) <+ flicker_noise(vn_c2/(f_norm*f_norm), -2, "vn_f2");
        I(sense) <+ flicker_noise(vn_c4/(f_norm*f_norm*f_norm*f_norm), -4, "vn_f4");
        I(sense) <+ flicker_noise(vn_cm2*f_norm*f_norm, 2, "vn_fm2");

        // cubic ahead of the filter
        v = V(sense);
        I(shaped) <+ V(shaped) - (v - c3*v*v*v);

        // each section: x1 = u/(p^2 + a1 p + a0), x2 = p x1
        top1 = V(shaped) - a0_1*V(x11) - a1_1*V(x12);
        I(x11) <+ tau*ddt(V(x11)) - V(x12);
        I(x12) <+ tau*ddt(V(x12)) - top1;
        I(y1) <+ V(y1) - (b0_1*V(x11) + b1_1*V(x12) + b2_1*top1);

        top2 = V(y1) - a0_2*V(x21) - a1_2*V(x22);
        I(x21) <+ tau*ddt(V(x21)) - V(x22);
        I(x22) <+ tau*ddt(V(x22)) - top2;
        I(y2) <+ V(y2) - (b0_2*V(x21) + b1_2*V(x22) + b2_2*top2);

        top3 = V(y2) - a0_3*V(x31) - a1_3*V(x32);
        I(x31) <+ tau*ddt(V(x31)) - V(x32);
        I(x32) <+ tau*ddt(V(x32)) - top3;
        I(y3) <+ V(y3) - (b0_3*V(x31) + b1_3*V(x32) + b2_3*top3);

        top4 = V(y3) - a0_4*V(x41) - a1_4*V(x42);
        I(x41) <+ tau*ddt(V(x41)) - V(x42);
        I(x42) <+ tau*ddt(V(x42)) - top4;
        I(y4) <+ V(y4) - (b0_4*V(x41) + b1_4*V(x42) + b2_4*top4);

        // Thevenin output, 2 H v_in behind r_out
        I(rfout) <+ (V(rfout) - 2*gain*V(y4))/r_out;
    end
endmodule
