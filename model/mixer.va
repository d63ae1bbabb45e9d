// harmonic-rejection mixer: three subcells of one RF transconductance, each switched by its own LO pair

`include "constants.vams"
`include "disciplines.vams"

module mixer(rfp, rfn, loap, loan, lobp, lobn, locp, locn, ifp, ifn, vss);
    inout rfp, rfn, loap, loan, lobp, lobn, locp, locn, ifp, ifn, vss;
    electrical rfp, rfn, loap, loan, lobp, lobn, locp, locn, ifp, ifn, vss;
    electrical rfx, la, lb, lc, sa, sb, sc;

    // outer trim codes
    parameter real codea = 16 from [0:31];
    parameter real codec = 16 from [0:31];

    // subcell transconductance at mid-code, RF differential voltage to IF differential current
    parameter real ga = 0 from [0:inf);
    parameter real gb = 0 from [0:inf);
    parameter real gc = 0 from [0:inf);

    // DAC bit currents, LSB first
    parameter real ia0 = 0 from [0:inf);
    parameter real ia1 = 0 from [0:inf);
    parameter real ia2 = 0 from [0:inf);
    parameter real ia3 = 0 from [0:inf);
    parameter real ia4 = 0 from [0:inf);
    parameter real ic0 = 0 from [0:inf);
    parameter real ic1 = 0 from [0:inf);
    parameter real ic2 = 0 from [0:inf);
    parameter real ic3 = 0 from [0:inf);
    parameter real ic4 = 0 from [0:inf);

    // weight and switching-time change per ampere of DAC current
    parameter real ka = 0;
    parameter real kc = 0;
    parameter real qa = 0;
    parameter real qc = 0;

    // switching times at mid-code, from the mixer's mean
    parameter real ta = 0;
    parameter real tb = 0;
    parameter real tc = 0;

    // LO switching voltage (0: 2 Vt), RF compression voltage, RF path pole
    parameter real vsw = 0 from [0:inf);
    parameter real vc = 1 from (0:inf);
    parameter real trf = 0 from [0:inf);

    // pole of the LO lines as the switch bases load them, the bases' common delay behind the loaded lines,
    // and the pole of the switch currents behind their bases
    parameter real tlo = 0 from [0:inf);
    parameter real tsw = 0;
    parameter real tsp = 0 from [0:inf);

    // differential RF input conductance and capacitance
    parameter real gin = 0 from [0:inf);
    parameter real cin = 0 from [0:inf);

    // quiescent current of each IF pin
    parameter real icm = 0 from [0:inf);

    real dac_a, dac_c, mid_a, mid_c, weight_a, weight_c, shift_a, shift_c;
    real swing, rf, switch_a, switch_b, switch_c;

    analog function real dac;
        input code, i0, i1, i2, i3, i4;
        real code, i0, i1, i2, i3, i4;
        begin
            dac = i0 * (floor(code) - 2 * floor(code / 2))
                + i1 * (floor(code / 2) - 2 * floor(code / 4))
                + i2 * (floor(code / 4) - 2 * floor(code / 8))
                + i3 * (floor(code / 8) - 2 * floor(code / 16))
                + i4 * (floor(code / 16) - 2 * floor(code / 32));
        end
    endfunction

    analog begin
        // weights and shifts at the codes
        dac_a = dac(codea, ia0, ia1, ia2, ia3, ia4);
        dac_c = dac(codec, ic0, ic1, ic2, ic3, ic4);
        mid_a = dac(16, ia0, ia1, ia2, ia3, ia4);
        mid_c = dac(16, ic0, ic1, ic2, ic3, ic4);
        weight_a = ga + ka * (dac_a - mid_a);
        weight_c = gc + kc * (dac_c - mid_c);
        shift_a = ta + qa * (dac_a - mid_a);
        shift_c = tc + qc * (dac_c - mid_c);

        // RF input load
        I(rfp, rfn) <+ gin * V(rfp, rfn) + cin * ddt(V(rfp, rfn));

        // RF path: one pole, then the compressive input
        I(rfx) <+ V(rfx) - V(rfp, rfn);
        I(rfx) <+ trf * ddt(V(rfx));
        rf = vc * tanh(V(rfx) / vc);

        // LO lines loaded by the switch bases
        I(la) <+ V(la) - V(loap, loan);
        I(lb) <+ V(lb) - V(lobp, lobn);
        I(lc) <+ V(lc) - V(locp, locn);
        I(la) <+ tlo * ddt(V(la));
        I(lb) <+ tlo * ddt(V(lb));
        I(lc) <+ tlo * ddt(V(lc));

        // LO switching, each edge moved by its subcell's time shift
        swing = vsw > 0 ? vsw : 2 * $vt;
        I(sa) <+ V(sa) - tanh((V(la) - (tsw + shift_a) * ddt(V(la))) / swing);
        I(sb) <+ V(sb) - tanh((V(lb) - (tsw + tb) * ddt(V(lb))) / swing);
        I(sc) <+ V(sc) - tanh((V(lc) - (tsw + shift_c) * ddt(V(lc))) / swing);

        // switch currents one pole behind
        I(sa) <+ tsp * ddt(V(sa));
        I(sb) <+ tsp * ddt(V(sb));
        I(sc) <+ tsp * ddt(V(sc));
        switch_a = V(sa);
        switch_b = V(sb);
        switch_c = V(sc);

        // IF currents drawn from the bus
        I(ifp, vss) <+ icm + 0.5 * rf * (weight_a * switch_a + gb * switch_b + weight_c * switch_c);
        I(ifn, vss) <+ icm - 0.5 * rf * (weight_a * switch_a + gb * switch_b + weight_c * switch_c);
    end
endmodule
