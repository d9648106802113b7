// Delaying switched-capacitor integrator of the first stage, with its gain and pole as functions of the output.

`include "constants.vams"
`include "disciplines.vams"

module integrator(INP, INN, X1P, X1N, REFP, REFN, VCM, VCMI, D0, D1, D2, D3, D4,
                  P1, P1B, P1D, P1DB, P2, P2B, P2D, P2DB, RST, VDD, VSS);
    inout INP, INN, X1P, X1N, REFP, REFN, VCM, VCMI, D0, D1, D2, D3, D4;
    inout P1, P1B, P1D, P1DB, P2, P2B, P2D, P2DB, RST, VDD, VSS;
    electrical INP, INN, X1P, X1N, REFP, REFN, VCM, VCMI, D0, D1, D2, D3, D4;
    electrical P1, P1B, P1D, P1DB, P2, P2B, P2D, P2DB, RST, VDD, VSS;

    // OpenVAF runs the body of an event on every evaluation, so the
    // samples are held on internal nodes behind switched conductances.
    electrical held_input;      // U[n], sampled when P1D falls
    electrical held_output;     // x[n], sampled while P1 is high
    electrical state;           // x[n+1], settling while P2 is high

    // TABLES
    // tau, gain_at(x) and pole_at(x), generated from the transfer test
    `include "integrator_table.vams"

    parameter real a = 0.5;                     // a1
    parameter real cm = 0.0;                    // V, output common mode less VCM
    parameter real sample_tau = 20e-12 from (0:inf);
    parameter real threshold_width = 0.02 from (0:inf);  // V, of the logic inputs
    parameter real node_capacitance = 1e-12 from (0:inf);
    parameter real leakage = 1e-18 from [0:inf);  // S, on each internal node

    real supply, sampling, holding, integrating, resetting, code, dac, x, target;

    // A logic input's share of high, 0 to 1 about half the supply.
    analog function real level_of;
        input value, supply, width;
        real value, supply, width;
        begin
            level_of = 0.5 * (1 + tanh((value - 0.5 * supply) / width));
        end
    endfunction

    analog begin
        supply = V(VDD, VSS);
        sampling = level_of(V(P1D, VSS), supply, threshold_width);
        holding = level_of(V(P1, VSS), supply, threshold_width);
        integrating = level_of(V(P2, VSS), supply, threshold_width);
        resetting = level_of(V(RST, VSS), supply, threshold_width);

        // DAC
        code = level_of(V(D0, VSS), supply, threshold_width)
               + 2 * level_of(V(D1, VSS), supply, threshold_width)
               + 4 * level_of(V(D2, VSS), supply, threshold_width)
               + 8 * level_of(V(D3, VSS), supply, threshold_width)
               + 16 * level_of(V(D4, VSS), supply, threshold_width);
        dac = (code - 15) / 8.0 * V(REFP, REFN);

        // UPDATE
        x = V(held_output);
        target = (1 - resetting) * (pole_at(x) * x + gain_at(x) * a * (V(held_input) - dac));

        I(held_input) <+ node_capacitance / sample_tau * sampling * (V(held_input) - V(INP, INN))
                         + leakage * V(held_input) + ddt(node_capacitance * V(held_input));
        I(held_output) <+ node_capacitance / sample_tau * holding * (V(held_output) - V(state))
                          + leakage * V(held_output) + ddt(node_capacitance * V(held_output));
        I(state) <+ node_capacitance / tau * max(integrating, resetting) * (V(state) - target)
                    + leakage * V(state) + ddt(node_capacitance * V(state));

        // OUTPUTS
        V(X1P, VCM) <+ cm + 0.5 * V(state);
        V(X1N, VCM) <+ cm - 0.5 * V(state);
    end
endmodule
