// shim-rail behavioural model

`include "disciplines.vams"

module shim_rail_model(vdd, vss, rfp, rfn, lop, lon, ifp, ifn);
    inout vdd, vss, rfp, rfn, lop, lon, ifp, ifn;
    electrical vdd, vss, rfp, rfn, lop, lon, ifp, ifn;

    // transconductor, per volt of differential RF
    parameter real g1 = 1.4e-3;
    parameter real g3 = 0.0;
    parameter real ios = 0.0;

    // commutation
    // eta above 1 covers a transistor commutation whose LO fundamental beats an ideal square
    parameter real vlo = 0.05 from (0:inf);
    parameter real eta = 1.0 from (0:inf);

    // LO path lag from the pins to the commutation, first order
    parameter real tau = 0.0 from [0:inf);

    // load of each output, returned to the IF common mode
    parameter real rl = 6e3 from (0:inf);
    parameter real cl = 0.6e-12 from [0:inf);
    parameter real vcm = 0.66;

    // RF input bias, as the rppd resistors of the macro
    parameter real vb = 0.6;
    parameter real rb = 10e3 from (0:inf);

    // longest time step that keeps the commutation edge resolved
    parameter real maxstep = 2e-12 from (0:inf);

    // lagged LO, one volt on the node per volt across the LO pins
    electrical lag;

    real vrf, commutation, current;

    analog begin
        $bound_step(maxstep);

        vrf = V(rfp, vss) - V(rfn, vss);
        // Hold the lag in a node, because absdelay and transition compile wrongly in OpenVAF
        I(lag, vss) <+ V(lag, vss) - (V(lop, vss) - V(lon, vss));
        I(lag, vss) <+ tau * ddt(V(lag, vss));
        commutation = eta * tanh(V(lag, vss) / vlo);
        current = commutation * (g1 * vrf + g3 * vrf * vrf * vrf) + ios;

        // half of the IF current into each output, with opposite signs
        I(ifp, vss) <+ -0.5 * current;
        I(ifn, vss) <+ 0.5 * current;

        // output loads
        I(ifp, vss) <+ (V(ifp, vss) - vcm) / rl + cl * ddt(V(ifp, vss));
        I(ifn, vss) <+ (V(ifn, vss) - vcm) / rl + cl * ddt(V(ifn, vss));

        // RF pins return to the input bias
        I(rfp, vss) <+ (V(rfp, vss) - vb) / rb;
        I(rfn, vss) <+ (V(rfn, vss) - vb) / rb;
    end
endmodule
