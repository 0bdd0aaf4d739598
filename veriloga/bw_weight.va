`include "disciplines.vams"

module bw_weight(IN0P, IN0N, IN1P, IN1N, IN2P, IN2N, IN3P, IN3N, S0, S1, W0, W1, OUTP, OUTN, VDD, VSS);
    inout IN0P, IN0N, IN1P, IN1N, IN2P, IN2N, IN3P, IN3N, S0, S1, W0, W1, OUTP, OUTN, VDD, VSS;
    electrical IN0P, IN0N, IN1P, IN1N, IN2P, IN2N, IN3P, IN3N, S0, S1, W0, W1, OUTP, OUTN, VDD, VSS;

    // weights of the codes W1 W0 = 00, 01, 10 and 11, and the relative gain error of each
    parameter real weight_0 = 0.25 from (0:inf);
    parameter real weight_1 = 0.5 from (0:inf);
    parameter real weight_2 = 1.0 from (0:inf);
    parameter real weight_3 = 2.0 from (0:inf);
    parameter real error_0 = 0.0 from (-1:1);
    parameter real error_1 = 0.0 from (-1:1);
    parameter real error_2 = 0.0 from (-1:1);
    parameter real error_3 = 0.0 from (-1:1);

    // a selected line at the cell's bias current, as the line sees it through the mux
    parameter real node_voltage = 1.0 from (0:inf);
    parameter real node_conductance = 50e-6 from (0:inf);
    parameter real node_capacitance = 300e-15 from [0:inf);
    parameter real off_resistance = 1e12 from (0:inf);

    // tail currents and the outputs
    parameter real tail_current = 5e-6 from [0:inf);
    parameter real supply_current = 15e-6 from [0:inf);
    parameter real output_voltage = 1.0;
    parameter real output_conductance = 1e-9 from [0:inf);

    real threshold, weight, gain, difference;
    real select0, select1, select2, select3;
    integer line, code;

    analog begin
        threshold = V(VDD, VSS) / 2;

        // decoders
        line = 2 * (V(S1, VSS) > threshold) + (V(S0, VSS) > threshold);
        code = 2 * (V(W1, VSS) > threshold) + (V(W0, VSS) > threshold);
        select0 = (line == 0);
        select1 = (line == 1);
        select2 = (line == 2);
        select3 = (line == 3);
        case (code)
            0: begin weight = weight_0; gain = weight_0 * (1 + error_0); end
            1: begin weight = weight_1; gain = weight_1 * (1 + error_1); end
            2: begin weight = weight_2; gain = weight_2 * (1 + error_2); end
            default: begin weight = weight_3; gain = weight_3 * (1 + error_3); end
        endcase

        // lines
        I(IN0P, VSS) <+ select0 * (tail_current / 2 + node_conductance * (V(IN0P, VSS) - node_voltage)
                                   + ddt(node_capacitance * V(IN0P, VSS)))
                        + (1 - select0) * (V(IN0P, VSS) - node_voltage) / off_resistance;
        I(IN0N, VSS) <+ select0 * (tail_current / 2 + node_conductance * (V(IN0N, VSS) - node_voltage)
                                   + ddt(node_capacitance * V(IN0N, VSS)))
                        + (1 - select0) * (V(IN0N, VSS) - node_voltage) / off_resistance;
        I(IN1P, VSS) <+ select1 * (tail_current / 2 + node_conductance * (V(IN1P, VSS) - node_voltage)
                                   + ddt(node_capacitance * V(IN1P, VSS)))
                        + (1 - select1) * (V(IN1P, VSS) - node_voltage) / off_resistance;
        I(IN1N, VSS) <+ select1 * (tail_current / 2 + node_conductance * (V(IN1N, VSS) - node_voltage)
                                   + ddt(node_capacitance * V(IN1N, VSS)))
                        + (1 - select1) * (V(IN1N, VSS) - node_voltage) / off_resistance;
        I(IN2P, VSS) <+ select2 * (tail_current / 2 + node_conductance * (V(IN2P, VSS) - node_voltage)
                                   + ddt(node_capacitance * V(IN2P, VSS)))
                        + (1 - select2) * (V(IN2P, VSS) - node_voltage) / off_resistance;
        I(IN2N, VSS) <+ select2 * (tail_current / 2 + node_conductance * (V(IN2N, VSS) - node_voltage)
                                   + ddt(node_capacitance * V(IN2N, VSS)))
                        + (1 - select2) * (V(IN2N, VSS) - node_voltage) / off_resistance;
        I(IN3P, VSS) <+ select3 * (tail_current / 2 + node_conductance * (V(IN3P, VSS) - node_voltage)
                                   + ddt(node_capacitance * V(IN3P, VSS)))
                        + (1 - select3) * (V(IN3P, VSS) - node_voltage) / off_resistance;
        I(IN3N, VSS) <+ select3 * (tail_current / 2 + node_conductance * (V(IN3N, VSS) - node_voltage)
                                   + ddt(node_capacitance * V(IN3N, VSS)))
                        + (1 - select3) * (V(IN3N, VSS) - node_voltage) / off_resistance;

        // the capacitive part of a line's current charges the node and is not weighted
        difference = node_conductance * (select0 * V(IN0P, IN0N) + select1 * V(IN1P, IN1N)
                                         + select2 * V(IN2P, IN2N) + select3 * V(IN3P, IN3N));

        // outputs sink their share of the slices' tails, and the rest of the tails is drawn from VDD
        I(OUTP, VSS) <+ weight * (tail_current / 2 + output_conductance * (V(OUTP, VSS) - output_voltage))
                        + gain * difference / 2;
        I(OUTN, VSS) <+ weight * (tail_current / 2 + output_conductance * (V(OUTN, VSS) - output_voltage))
                        - gain * difference / 2;
        I(VDD, VSS) <+ supply_current - tail_current * (1 + weight);
    end
endmodule
