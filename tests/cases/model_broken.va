// iref model with an undeclared parameter (vsat_sink), which OpenVAF must refuse
`include "disciplines.vams"

module iref(VDD, VSS, IOUT, IBN1, IBP0, IBP1);
    inout VDD, VSS, IOUT, IBN1, IBP0, IBP1;
    electrical VDD, VSS, IOUT, IBN1, IBP0, IBP1;
    parameter real iout_00 = 1e-6;

    analog begin
        I(IOUT, VSS) <+ iout_00 * tanh(V(IOUT, VSS) / vsat_sink);
    end
endmodule
