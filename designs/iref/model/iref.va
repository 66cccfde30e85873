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
    parameter real iout_00 = 1.031801e-06;
    parameter real iout_01 = 1.620763e-07;
    parameter real iout_02 = 1.990533e-08;
    parameter real iout_03 = -5.629260e-09;
    parameter real iout_10 = 5.370996e-09;
    parameter real iout_11 = -1.667323e-10;
    parameter real iout_12 = 7.823518e-11;
    parameter real iout_13 = -1.851381e-11;
    parameter real iout_20 = 1.314907e-09;
    parameter real iout_21 = 1.317854e-11;
    parameter real iout_22 = -2.720423e-11;
    parameter real iout_23 = -2.239306e-12;

    parameter real ibn1_00 = 1.031801e-06;
    parameter real ibn1_01 = 1.620763e-07;
    parameter real ibn1_02 = 1.990533e-08;
    parameter real ibn1_03 = -5.629260e-09;
    parameter real ibn1_10 = 5.370996e-09;
    parameter real ibn1_11 = -1.667323e-10;
    parameter real ibn1_12 = 7.823518e-11;
    parameter real ibn1_13 = -1.851381e-11;
    parameter real ibn1_20 = 1.314907e-09;
    parameter real ibn1_21 = 1.317854e-11;
    parameter real ibn1_22 = -2.720423e-11;
    parameter real ibn1_23 = -2.239306e-12;

    parameter real ibp0_00 = 1.025101e-06;
    parameter real ibp0_01 = 1.621473e-07;
    parameter real ibp0_02 = 1.980489e-08;
    parameter real ibp0_03 = -5.618344e-09;
    parameter real ibp0_10 = 3.287184e-09;
    parameter real ibp0_11 = -6.417629e-11;
    parameter real ibp0_12 = 6.917866e-11;
    parameter real ibp0_13 = -1.117717e-11;
    parameter real ibp0_20 = 8.541113e-10;
    parameter real ibp0_21 = -1.832457e-12;
    parameter real ibp0_22 = -1.881754e-11;
    parameter real ibp0_23 = -2.608337e-13;

    parameter real ibp1_00 = 1.025101e-06;
    parameter real ibp1_01 = 1.621473e-07;
    parameter real ibp1_02 = 1.980489e-08;
    parameter real ibp1_03 = -5.618344e-09;
    parameter real ibp1_10 = 3.287184e-09;
    parameter real ibp1_11 = -6.417629e-11;
    parameter real ibp1_12 = 6.917866e-11;
    parameter real ibp1_13 = -1.117717e-11;
    parameter real ibp1_20 = 8.541113e-10;
    parameter real ibp1_21 = -1.832457e-12;
    parameter real ibp1_22 = -1.881754e-11;
    parameter real ibp1_23 = -2.608337e-13;

    parameter real idd_00 = 4.661795e-06;
    parameter real idd_01 = 4.855254e-07;
    parameter real idd_02 = 1.206443e-07;
    parameter real idd_03 = -3.002609e-08;
    parameter real idd_10 = 1.893346e-07;
    parameter real idd_11 = -5.537433e-08;
    parameter real idd_12 = 1.401467e-08;
    parameter real idd_13 = -2.572115e-09;
    parameter real idd_20 = 1.096761e-08;
    parameter real idd_21 = -9.157434e-10;
    parameter real idd_22 = -6.228873e-10;
    parameter real idd_23 = 3.832642e-10;

    // output stage
    parameter real lambda_sink = 5.041220e-03 from [0:inf);
    parameter real lambda_source = 4.933172e-04 from [0:inf);
    parameter real vsat_sink = 9.768588e-02 from (0:inf);
    parameter real vsat_source = 1.445370e-01 from (0:inf);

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
