`include "constants.vams"
`include "disciplines.vams"

// THROW
// Two transmission gates in series (in to mid, mid to com). Each gate is an
// NMOS and a PMOS in parallel, driven fully on or off by the parameter closed.

module joitap_throw(in, com, vddio, vss);
    inout in, com, vddio, vss;
    electrical in, com, vddio, vss, mid;

    parameter integer closed = 1 from [0:1];         // 1: gates at VDDIO and VSS; 0: open, mid shunt on
    parameter real kn = 7e-3 from (0:inf);           // NMOS conductance per volt of overdrive, both gates alike, S/V
    parameter real vtn = 0.7;                        // NMOS threshold with no body term, as the body sits on mid, V
    parameter real theta_n = 0.1 from [0:inf);       // NMOS mobility loss, flattens the conductance at large overdrive, 1/V
    parameter real kp = 4e-3 from (0:inf);           // PMOS conductance per volt of overdrive, S/V
    parameter real vtp = 1.0;                        // PMOS threshold magnitude at zero body bias, V
    parameter real theta_p = 0.1 from [0:inf);       // PMOS mobility loss, as theta_n, 1/V
    parameter real gamma_p = 0.5 from [0:inf);       // PMOS body factor, as the n-well stays at VDDIO while the signal falls, sqrt(V)
    parameter real phi = 0.8 from (0:inf);           // surface potential of the body term, fixed, V
    parameter real slope = 1.5 from (0:inf);         // subthreshold factor, keeps an open gate small but smooth
    parameter real cin = 1e-12 from [0:inf);         // input of an open throw: TG1 junctions and cds, F
    parameter real ccom = 1e-12 from [0:inf);        // what one open throw adds at COM: TG2 junctions, npns and cds, F
    parameter real cds = 1e-15 from [0:inf);         // drain to source coupling of an open gate, the isolation path, F
    parameter real rmid = 500 from (0:inf);          // mid shunt, grounds the isolation path between the gates, ohm

    real gate_n, gate_p, shunt;

    // Overdrive with a smooth knee, so that an open gate keeps a small,
    // exponential conductance and the Jacobian never steps.
    analog function real overdrive;
        input drive, scale;
        real drive, scale;
        begin
            if (drive / scale > 40)
                overdrive = drive;
            else
                overdrive = scale * ln(1 + exp(drive / scale));
        end
    endfunction

    analog function real gate_conductance;
        input signal, supply, gate_n, gate_p, kn, vtn, theta_n, kp, vtp, theta_p, gamma_p, phi, scale;
        real signal, supply, gate_n, gate_p, kn, vtn, theta_n, kp, vtp, theta_p, gamma_p, phi, scale;
        real over_n, over_p, threshold_p;
        begin
            over_n = overdrive(gate_n - signal - vtn, scale);
            threshold_p = vtp + gamma_p * (sqrt(phi + max(supply - signal, 0)) - sqrt(phi));
            over_p = overdrive(signal - gate_p - threshold_p, scale);
            gate_conductance = kn * over_n / (1 + theta_n * over_n) + kp * over_p / (1 + theta_p * over_p);
        end
    endfunction

    analog begin
        gate_n = closed ? V(vddio, vss) : 0;
        gate_p = closed ? 0 : V(vddio, vss);
        shunt = closed ? 0 : 1 / rmid;

        // GATES
        I(in, mid) <+ V(in, mid) * gate_conductance((V(in, vss) + V(mid, vss)) / 2, V(vddio, vss),
            gate_n, gate_p, kn, vtn, theta_n, kp, vtp, theta_p, gamma_p, phi, slope * $vt);
        I(mid, com) <+ V(mid, com) * gate_conductance((V(mid, vss) + V(com, vss)) / 2, V(vddio, vss),
            gate_n, gate_p, kn, vtn, theta_n, kp, vtp, theta_p, gamma_p, phi, slope * $vt);

        // MID SHUNT
        I(mid, vss) <+ shunt * V(mid, vss);

        // OFF CAPACITANCE
        I(in, mid) <+ cds * ddt(V(in, mid));
        I(mid, com) <+ cds * ddt(V(mid, com));
        I(in, vss) <+ max(cin - cds, 0) * ddt(V(in, vss));
        I(com, vss) <+ max(ccom - cds, 0) * ddt(V(com, vss));
    end
endmodule

// PAD PATH
// R_series from COM to the pad, and the off-state leakage seen at the pad.

module joitap_pad(com, pad, vss);
    inout com, pad, vss;
    electrical com, pad, vss;

    parameter real rs = 200 from (0:inf);            // R_series, two legs in parallel, ohm
    parameter real gleak = 1e-9 from [0:inf);        // off-state pad leakage, the worst pad current over VDDIO, S

    analog begin
        I(com, pad) <+ V(com, pad) / rs;
        I(pad, vss) <+ gleak * V(pad, vss);
    end
endmodule
