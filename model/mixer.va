// harmonic-rejection mixer: three subcells of one RF transconductance, each switched by its own LO pair

`include "constants.vams"
`include "disciplines.vams"

module mixer(rfp, rfn, loap, loan, lobp, lobn, locp, locn, ifp, ifn, vss);
    inout rfp, rfn, loap, loan, lobp, lobn, locp, locn, ifp, ifn, vss;
    electrical rfp, rfn, loap, loan, lobp, lobn, locp, locn, ifp, ifn, vss;
    electrical rfx;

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

        // RF path: one pole, then the compressive input
        I(rfx) <+ V(rfx) - V(rfp, rfn);
        I(rfx) <+ trf * ddt(V(rfx));
        rf = vc * tanh(V(rfx) / vc);

        // LO switching, each edge moved by its subcell's time shift
        swing = vsw > 0 ? vsw : 2 * $vt;
        switch_a = tanh((V(loap, loan) - shift_a * ddt(V(loap, loan))) / swing);
        switch_b = tanh((V(lobp, lobn) - tb * ddt(V(lobp, lobn))) / swing);
        switch_c = tanh((V(locp, locn) - shift_c * ddt(V(locp, locn))) / swing);

        // IF currents drawn from the bus
        I(ifp, vss) <+ icm + 0.5 * rf * (weight_a * switch_a + gb * switch_b + weight_c * switch_c);
        I(ifn, vss) <+ icm - 0.5 * rf * (weight_a * switch_a + gb * switch_b + weight_c * switch_c);
    end
endmodule
