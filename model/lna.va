`include "disciplines.vams"
`include "constants.vams"

// Every branch returns to the macro's own vss, which the bond wire moves at rf, because the
// block runs that set the parameters take every node against it.
module cumin_lna_model(rfin, source, tank, out, vdd, vss);
    inout rfin, source, tank, out, vdd, vss;
    electrical rfin, source, tank, out, vdd, vss;
    electrical gate_in, gate, channel, coupled;

    // input network
    parameter real rg = 2.8 from [0:inf);        // rgate, rfin to the dc block
    parameter real cin = 0.1e-12 from (-inf:inf);   // wiring and cdc bottom plate on the block's input side
    parameter real cdc = 10e-12 from (0:inf);    // dc block to m1's gate
    parameter real gb = 8.3e-4 from [0:inf);     // rb to the decoupled bias node, plus gate loss
    parameter real cpg = 0.1e-12 from (-inf:inf);   // gate to vss: wiring and m1's gate-drain share
    parameter real cgs = 0.45e-12 from (0:inf);  // m1's gate-source, which sets wt with g1
    parameter real csb = 0.3e-12 from (-inf:inf);   // m1's source junctions and wiring

    // m1, taken about its trimmed operating point
    parameter real g1 = 50e-3 from (0:inf);      // small-signal transconductance
    parameter real cm = 0 from (-inf:inf);       // channel lag, g1 delayed by -cm/g1
    parameter real gsb = 10e-3 from (-inf:inf);  // body effect and output conductance, on the source's swing
    parameter real g3 = -0.1 from (-inf:inf);    // third-order coefficient, A/V^3, from the power sweep

    // cascode: m1's drain current reaches the tank through the pole of m2's source node
    parameter real acas = 1.0 from (0:inf);
    parameter real tcas = 5e-12 from [0:inf);

    // tank, linear in the bank code
    parameter integer cap_code = 3 from [0:7];
    parameter real ct0 = 1.8e-12 from (0:inf);   // tank capacitance at code 0, bank, core and wiring
    parameter real ctstep = 0.1e-12 from [0:inf);
    parameter real gp0 = 4e-3 from [0:inf);      // rq, m2's output and the bank's loss at code 0
    parameter real gpstep = 0.0 from (-inf:inf);

    // output coupling and the next stage
    parameter real cc = 1.5e-12 from (0:inf);
    parameter real ro = 30 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real cout = 0.05e-12 from [0:inf); // wiring on out
    parameter real gmix = 0 from [0:inf);        // mixer pair, 0 where the real mixer is on out
    parameter real cmix = 0 from [0:inf);

    // on-chip supply decoupling, which returns the tank current to vss
    parameter real gdec = 0.1 from [0:inf);
    parameter real cdec = 40e-12 from [0:inf);

    real vgs, id, ct, gp;

    analog begin
        // rfin, dc block and gate
        I(rfin, gate_in) <+ V(rfin, gate_in) / rg;
        I(gate_in, vss) <+ cin * ddt(V(gate_in, vss));
        I(gate_in, gate) <+ cdc * ddt(V(gate_in, gate));
        I(gate, vss) <+ gb * V(gate, vss) + cpg * ddt(V(gate, vss));
        I(gate, source) <+ cgs * ddt(V(gate, source));
        I(source, vss) <+ csb * ddt(V(source, vss));

        // m1 about its operating point
        vgs = V(gate, source);
        id = g1 * vgs + cm * ddt(vgs) - gsb * V(source, vss) + g3 * vgs * vgs * vgs;

        // channel holds the cascode's output current across one ohm
        I(channel, vss) <+ V(channel, vss) - acas * id;
        I(channel, vss) <+ tcas * ddt(V(channel, vss));
        I(tank, source) <+ V(channel, vss);
        I(vss, source) <+ id - V(channel, vss);

        // tank at the trimmed code
        ct = ct0 + cap_code * ctstep;
        gp = gp0 + cap_code * gpstep;
        I(tank, vss) <+ gp * V(tank, vss);
        I(tank, vss) <+ ct * ddt(V(tank, vss));

        // cc, ro, rout and the mixer
        I(tank, coupled) <+ cc * ddt(V(tank, coupled));
        I(coupled, out) <+ V(coupled, out) / ro;
        I(out, vss) <+ V(out, vss) / rout + gmix * V(out, vss) + (cout + cmix) * ddt(V(out, vss));

        I(vdd, vss) <+ gdec * V(vdd, vss) + cdec * ddt(V(vdd, vss));
    end
endmodule
