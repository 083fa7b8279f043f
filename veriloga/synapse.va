// Log-domain leaky-integrator synapse after Eq. 15 of Shoemaker's paper, with M_R loading the follower.
`include "disciplines.vams"

module synapse(VDD, VPP, VSS, IN, OUT, IBIAS);
    inout VDD, VPP, VSS, IN, OUT, IBIAS;
    electrical VDD, VPP, VSS, IN, OUT, IBIAS;
    electrical state;

    // QUAD
    parameter real quad_slope = 1.4 from [1.0:inf);
    parameter real input_reference = 10e-9 from (0:inf);
    parameter real input_drop = 0.8 from (0:inf);
    // BIAS PIN
    parameter real bias_reference = 1e-9 from (0:inf);
    parameter real bias_drop = 0.6 from (0:inf);
    parameter real bias_slope = 1.4 from [1.0:inf);
    // CORNER: ln(G_R / 1 A) as a cubic in ln(I_BIAS / bias_reference)
    parameter real conductance_fit0 = -26.0;
    parameter real conductance_fit1 = 1.0;
    parameter real conductance_fit2 = 0.0;
    parameter real conductance_fit3 = 0.0;
    parameter real capacitance = 1.7e-12 from (0:inf);
    // LOADING
    parameter real share = 0.0 from [0:1);
    parameter real loading_floor = 0.05 from (0:1);

    real ut, bias_pin, input_pin, x, conductance, drive, ratio, loading;

    analog begin
        ut = $vt;
        // Newton steps on the pins are limited as at a diode, above the voltage of 1 uA.
        bias_pin = $limit(V(VDD, IBIAS), "pnjlim", bias_slope * ut,
                          bias_drop + bias_slope * ut * ln(1e-6 / bias_reference));
        input_pin = $limit(V(VDD, IN), "pnjlim", quad_slope * ut,
                           input_drop + quad_slope * ut * ln(1e-6 / input_reference));

        // BIAS
        x = (bias_pin - bias_drop) / (bias_slope * ut);
        I(VDD, IBIAS) <+ bias_reference * limexp(x);
        conductance = exp(conductance_fit0 + x * (conductance_fit1 + x * (conductance_fit2 + x * conductance_fit3)));

        // INPUT
        drive = input_pin - input_drop;
        I(VDD, IN) <+ input_reference * limexp(drive / (quad_slope * ut));

        // STATE
        // V(state) is VDD - V0 and drive is VDD - V1, each from its value at input_reference,
        // so ratio is z_in / z of Eq. 15.
        // Past ratio = 1 + 1/share the weak-inversion loading has no solution, so the
        // denominator is held smoothly above loading_floor to keep Newton on one branch.
        ratio = limexp((drive - V(state)) / ut);
        loading = 1 + share * (1 - ratio) - loading_floor;
        loading = loading_floor + 0.5 * (loading + sqrt(loading * loading + 1e-6));
        I(state) <+ capacitance * ddt(V(state)) - conductance * (ratio - 1) / loading;

        // OUTPUT
        I(VDD, OUT) <+ input_reference * limexp(V(state) / (quad_slope * ut));
    end
endmodule
