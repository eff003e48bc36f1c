// ----------------------------------------------------------------------------
// mixer.va  Behavioural single-balanced mixer with trimmed loads
// ----------------------------------------------------------------------------
`include "disciplines.vams"

module mixer_model(rf, gp, gn, outp, outn, trim4, trim3, trim2, trim1, trim0, vdd, vss);
    inout rf, gp, gn, outp, outn, trim4, trim3, trim2, trim1, trim0, vdd, vss;
    electrical rf, gp, gn, outp, outn, trim4, trim3, trim2, trim1, trim0, vdd, vss;
    electrical tail;

    // Transconductor, as the pair current against the gate voltage
    parameter real vg0    = 0.7;
    parameter real ipair0 = 0.8e-3 from (0:inf);
    parameter real gm     = 5e-3;
    parameter real a2     = 0;
    parameter real a3     = 0;
    parameter real gdip   = 0 from [0:1);

    // Tail pole
    parameter real tau_tail = 0 from [0:inf);

    // Switching pair and its own IM2
    parameter real vsw   = 0.1 from (0:inf);
    parameter real vos   = 0;
    parameter real kpair   = 0;
    parameter real kpair_g = 0;
    parameter real kdrain  = 0;
    parameter real vdrain0 = 0;

    // Loads and trim bits
    parameter real gload_p = 1e-3 from (0:inf);
    parameter real gload_n = 1e-3 from (0:inf);
    parameter real gbit0_p = 0, gbit1_p = 0, gbit2_p = 0, gbit3_p = 0, gbit4_p = 0;
    parameter real gbit0_n = 0, gbit1_n = 0, gbit2_n = 0, gbit3_n = 0, gbit4_n = 0;
    parameter real cload_p = 6e-12 from (0:inf);
    parameter real cload_n = 6e-12 from (0:inf);

    // Tail state in volts, one volt a milliamp
    parameter real rtail = 1e3;

    real u, v, ipoly, ipair, steer, ipair_im2, ip, in, supply;
    real w0, w1, w2, w3, w4, gp_total, gn_total;

    analog begin
        // Transconductor
        // M1 loses some transconductance where the tail dips at each LO
        // crossing. The switches' drains move the crossing, so the IF at
        // the outputs feeds back into the steering.
        u = (V(gp, gn) - vos + kdrain*(V(outp, outn) - vdrain0))/vsw;
        v = V(rf, vss) - vg0;
        ipoly = (gm*v + a2*v*v + a3*v*v*v)*(1 - gdip/(cosh(u)*cosh(u)));

        // Tail pole
        I(tail, vss) <+ V(tail, vss)/rtail - ipoly;
        I(tail, vss) <+ ddt(tau_tail*V(tail, vss)/rtail);
        ipair = ipair0 + V(tail, vss)/rtail;

        // Trim weights
        supply = max(V(vdd, vss), 0.1);
        w0 = min(max(V(trim0, vss)/supply, 0), 1);
        w1 = min(max(V(trim1, vss)/supply, 0), 1);
        w2 = min(max(V(trim2, vss)/supply, 0), 1);
        w3 = min(max(V(trim3, vss)/supply, 0), 1);
        w4 = min(max(V(trim4, vss)/supply, 0), 1);

        // Loads
        gp_total = gload_p + w0*gbit0_p + w1*gbit1_p + w2*gbit2_p + w3*gbit3_p + w4*gbit4_p;
        gn_total = gload_n + (1 - w0)*gbit0_n + (1 - w1)*gbit1_n + (1 - w2)*gbit2_n
                   + (1 - w3)*gbit3_n + (1 - w4)*gbit4_n;

        // Commutation
        // The pair's own IM2 squares the tail's RF current. It follows the
        // drains' DC difference, which the loads' imbalance sets.
        steer = tanh(u);
        ipair_im2 = (kpair + kpair_g*(gp_total - gn_total))*(ipair - ipair0)*(ipair - ipair0);
        ip = 0.5*ipair*(1 + steer) + 0.5*ipair_im2;
        in = 0.5*ipair*(1 - steer) - 0.5*ipair_im2;
        I(outp, vss) <+ ip;
        I(outn, vss) <+ in;

        // Load currents
        I(vdd, outp) <+ gp_total*V(vdd, outp);
        I(vdd, outn) <+ gn_total*V(vdd, outn);
        I(outp, vss) <+ ddt(cload_p*V(outp, vss));
        I(outn, vss) <+ ddt(cload_n*V(outn, vss));
    end
endmodule
