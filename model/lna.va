// tcoil_lna behavioural two-port, RFIN to RFOUT, small-signal about its bias point
`include "constants.vams"
`include "disciplines.vams"

module tcoil_lna_model(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical first, second;

    parameter real r_in = 50 from (0:inf);
    parameter real c_in = 0 from [0:inf);
    parameter real g1 = 0.1;
    parameter real g3 = 0;
    parameter real r_out = 50 from (0:inf);
    parameter real c_out = 0 from [0:inf);
    parameter real tau = 0 from [0:inf);
    parameter real en = 0 from [0:inf);

    real v;

    analog begin
        // input port
        I(rfin) <+ V(rfin) / r_in + c_in * ddt(V(rfin));

        // Each section forces (1 + s tau) V(out) = (1 - s tau) V(in) on a 1 S node, so the
        // delay costs phase and no gain.
        I(first) <+ V(first) - V(rfin) + tau * ddt(V(first) + V(rfin));
        I(second) <+ V(second) - V(first) + tau * ddt(V(second) + V(first));
        v = V(second);

        // cubic transconductance, drawing current from RFOUT as a common-source drain does
        I(rfout) <+ g1 * v + g3 * v * v * v;
        I(rfout) <+ white_noise(g1 * g1 * en, "input_referred");

        // output port
        I(rfout) <+ V(rfout) / r_out + c_out * ddt(V(rfout));
    end
endmodule
