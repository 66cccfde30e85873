// Compact model of the iref current reference at tt, for system-level simulation
`include "constants.vams"
`include "disciplines.vams"

// Valid for 2.7 to 3.6 V between VDD and VSS and -40 to 125 C. Outside that
// range the fitted currents keep their values at its nearest edge. There is no
// start-up, settling or noise, and the block is always on.
//
// The currents hold at the op testbench's pin voltages, the sinks at VDD - 1 V
// and the sources at 1 V. Away from them the output stage (lambda, vsat) comes
// from pin sweeps at 27 C and 3.3 V only, and it is meant for sink pins 0.3 V
// or more above VSS and source pins 0.3 V or more below VDD.

module iref(VDD, VSS, IOUT, IBN1, IBP0, IBP1);
    inout VDD, VSS, IOUT, IBN1, IBP0, IBP1;
    electrical VDD, VSS, IOUT, IBN1, IBP0, IBP1;

    // Currents in A, each a polynomial in s = (V(VDD, VSS) - 3.15 V) / 0.45 V and
    // t = (T - 42.5 C) / 82.5 C, where name_ij multiplies s^i t^j. idd is the
    // whole supply current, the two sourced outputs included.
    parameter real iout_00 = 1.038288e-06;
    parameter real iout_01 = 1.938817e-07;
    parameter real iout_02 = 2.457238e-08;
    parameter real iout_03 = -4.998672e-09;
    parameter real iout_10 = 5.393539e-09;
    parameter real iout_11 = -6.162997e-11;
    parameter real iout_12 = 6.729202e-11;
    parameter real iout_13 = -1.807533e-11;
    parameter real iout_20 = 1.314441e-09;
    parameter real iout_21 = 8.828064e-12;
    parameter real iout_22 = -3.806951e-11;
    parameter real iout_23 = -4.214444e-12;

    parameter real ibn1_00 = 1.038288e-06;
    parameter real ibn1_01 = 1.938817e-07;
    parameter real ibn1_02 = 2.457238e-08;
    parameter real ibn1_03 = -4.998672e-09;
    parameter real ibn1_10 = 5.393539e-09;
    parameter real ibn1_11 = -6.162997e-11;
    parameter real ibn1_12 = 6.729202e-11;
    parameter real ibn1_13 = -1.807533e-11;
    parameter real ibn1_20 = 1.314441e-09;
    parameter real ibn1_21 = 8.828064e-12;
    parameter real ibn1_22 = -3.806951e-11;
    parameter real ibn1_23 = -4.214444e-12;

    parameter real ibp0_00 = 1.031559e-06;
    parameter real ibp0_01 = 1.938168e-07;
    parameter real ibp0_02 = 2.447518e-08;
    parameter real ibp0_03 = -4.987358e-09;
    parameter real ibp0_10 = 3.300202e-09;
    parameter real ibp0_11 = -3.762059e-12;
    parameter real ibp0_12 = 6.164074e-11;
    parameter real ibp0_13 = -1.042746e-11;
    parameter real ibp0_20 = 8.520081e-10;
    parameter real ibp0_21 = -1.374900e-11;
    parameter real ibp0_22 = -2.836568e-11;
    parameter real ibp0_23 = -1.843594e-12;

    parameter real ibp1_00 = 1.031559e-06;
    parameter real ibp1_01 = 1.938168e-07;
    parameter real ibp1_02 = 2.447518e-08;
    parameter real ibp1_03 = -4.987358e-09;
    parameter real ibp1_10 = 3.300202e-09;
    parameter real ibp1_11 = -3.762059e-12;
    parameter real ibp1_12 = 6.164074e-11;
    parameter real ibp1_13 = -1.042746e-11;
    parameter real ibp1_20 = 8.520081e-10;
    parameter real ibp1_21 = -1.374900e-11;
    parameter real ibp1_22 = -2.836568e-11;
    parameter real ibp1_23 = -1.843594e-12;

    parameter real idd_00 = 4.687622e-06;
    parameter real idd_01 = 6.121838e-07;
    parameter real idd_02 = 1.393233e-07;
    parameter real idd_03 = -2.750235e-08;
    parameter real idd_10 = 1.893849e-07;
    parameter real idd_11 = -5.514161e-08;
    parameter real idd_12 = 1.398271e-08;
    parameter real idd_13 = -2.569395e-09;
    parameter real idd_20 = 1.095936e-08;
    parameter real idd_21 = -9.625614e-10;
    parameter real idd_22 = -6.609243e-10;
    parameter real idd_23 = 3.769439e-10;

    // output stage
    parameter real lambda_sink = 5.040402e-03 from [0:inf);
    parameter real lambda_source = 4.933438e-04 from [0:inf);
    parameter real vsat_sink = 9.770956e-02 from (0:inf);
    parameter real vsat_source = 1.445802e-01 from (0:inf);

    // Not fitted. It takes the block's own current to zero with the supply, so
    // that a dead supply draws nothing.
    parameter real vsat_supply = 0.1 from (0:inf);

    analog function real cubic;
        input t, c0, c1, c2, c3;
        real t, c0, c1, c2, c3;
        cubic = c0 + t * (c1 + t * (c2 + t * c3));
    endfunction

    real supply, celsius, s, t, headroom;
    real iout, ibn1, ibp0, ibp1, idd;

    analog begin
        supply = V(VDD, VSS);
        celsius = $temperature - `P_CELSIUS0;
        s = (min(max(supply, 2.7), 3.6) - 3.15) / 0.45;
        t = (min(max(celsius, -40.0), 125.0) - 42.5) / 82.5;

        // fitted currents
        iout = cubic(t, iout_00, iout_01, iout_02, iout_03)
            + s * (cubic(t, iout_10, iout_11, iout_12, iout_13) + s * cubic(t, iout_20, iout_21, iout_22, iout_23));
        ibn1 = cubic(t, ibn1_00, ibn1_01, ibn1_02, ibn1_03)
            + s * (cubic(t, ibn1_10, ibn1_11, ibn1_12, ibn1_13) + s * cubic(t, ibn1_20, ibn1_21, ibn1_22, ibn1_23));
        ibp0 = cubic(t, ibp0_00, ibp0_01, ibp0_02, ibp0_03)
            + s * (cubic(t, ibp0_10, ibp0_11, ibp0_12, ibp0_13) + s * cubic(t, ibp0_20, ibp0_21, ibp0_22, ibp0_23));
        ibp1 = cubic(t, ibp1_00, ibp1_01, ibp1_02, ibp1_03)
            + s * (cubic(t, ibp1_10, ibp1_11, ibp1_12, ibp1_13) + s * cubic(t, ibp1_20, ibp1_21, ibp1_22, ibp1_23));
        idd = cubic(t, idd_00, idd_01, idd_02, idd_03)
            + s * (cubic(t, idd_10, idd_11, idd_12, idd_13) + s * cubic(t, idd_20, idd_21, idd_22, idd_23));

        // The slope is taken about the testbench's pin voltage, 1 V from the
        // opposite rail, so the fitted currents hold exactly there.
        headroom = supply - 1.0;
        I(IOUT, VSS) <+ iout * (1 + lambda_sink * (V(IOUT, VSS) - headroom)) * tanh(V(IOUT, VSS) / vsat_sink);
        I(IBN1, VSS) <+ ibn1 * (1 + lambda_sink * (V(IBN1, VSS) - headroom)) * tanh(V(IBN1, VSS) / vsat_sink);
        I(VDD, IBP0) <+ ibp0 * (1 + lambda_source * (V(VDD, IBP0) - headroom)) * tanh(V(VDD, IBP0) / vsat_source);
        I(VDD, IBP1) <+ ibp1 * (1 + lambda_source * (V(VDD, IBP1) - headroom)) * tanh(V(VDD, IBP1) / vsat_source);

        // the block's own current, so that VDD carries idd in all
        I(VDD, VSS) <+ (idd - ibp0 - ibp1) * tanh(supply / vsat_supply);
    end
endmodule
