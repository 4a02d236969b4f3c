`include "constants.vams"
`include "disciplines.vams"

module knitbandgap(VDD, VSS, VREF, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5,
                   SLOPE0, SLOPE1, SLOPE2, SLOPE3, SLOPE4, PD);
    inout VDD, VSS, VREF, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, SLOPE0, SLOPE1, SLOPE2, SLOPE3, SLOPE4, PD;
    electrical VDD, VSS, VREF, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, SLOPE0, SLOPE1, SLOPE2, SLOPE3, SLOPE4, PD;

    // reference point of every fit
    parameter real tnom = 300.15 from (0:inf);
    parameter real vnom = 1.2 from (0:inf);
    parameter real iref = 1.6e-6 from (0:inf);

    // q1 and q2: vbe(i, t) in its usual form
    parameter real q1_vg0 = 0.975;
    parameter real q1_vbe0 = 0.5753;
    parameter real q1_eta = 4.53;
    parameter real q1_n0 = 1.023;
    parameter real q1_n1 = 0.052;
    parameter real q2_vg0 = 0.972;
    parameter real q2_vbe0 = 0.5202;
    parameter real q2_eta = 4.76;
    parameter real q2_n0 = 1.024;
    parameter real q2_n1 = 0.055;

    // fixed parts of r1, r2a, r2b and r3 at tnom, one unit so one temperature coefficient
    parameter real r1 = 33361 from (0:inf);
    parameter real r2a = 271059 from (0:inf);
    parameter real r2b = 271058 from (0:inf);
    parameter real r3 = 150126 from (0:inf);
    parameter real r_tc1 = 2.6e-5;
    parameter real r_tc2 = 2.9e-7;

    // trim ladder: unit counts are design data, a closed switch keeps rho_i of its segment
    parameter real ladder_fixed = 5 from [0:inf);
    parameter real ru = 221.64 from (0:inf);
    parameter real ru_tc1 = 1.3e-4;
    parameter real ru_tc2 = 2.0e-7;
    parameter real rho0 = 0.0270;
    parameter real rho1 = 0.0273;
    parameter real rho2 = 0.0273;
    parameter real rho3 = 0.0273;
    parameter real rho4 = 0.0286;
    parameter real rho5 = 0.0303;
    parameter real rho_tc1 = 1.8e-3;
    parameter real rho_v1 = -1.08;
    parameter real rho_v2 = 1.0;

    // slope ladders below r2a and r2b (one description for both) and below the trim ladder
    parameter real r2_ladder_fixed = 0 from [0:inf);
    parameter real ru_r2 = 797.4 from (0:inf);
    parameter real ru_r2_tc1 = 1.2e-4;
    parameter real ru_r2_tc2 = 3.7e-7;
    parameter real rho_r2_0 = 0.0290;
    parameter real rho_r2_1 = 0.0292;
    parameter real rho_r2_2 = 0.0293;
    parameter real rho_r2_3 = 0.0295;
    parameter real rho_r2_4 = 0.0316;
    parameter real rho_r2_tc1 = 1.6e-3;
    parameter real rho_r2_v1 = -1.14;
    parameter real rho_r2_v2 = 1.38;
    parameter real foot_ladder_fixed = 0 from [0:inf);
    parameter real ru_foot = 247.6 from (0:inf);
    parameter real ru_foot_tc1 = 9.1e-5;
    parameter real ru_foot_tc2 = 3.6e-7;
    parameter real rho_foot_0 = 0.0281;
    parameter real rho_foot_1 = 0.0284;
    parameter real rho_foot_2 = 0.0284;
    parameter real rho_foot_3 = 0.0285;
    parameter real rho_foot_4 = 0.0287;
    parameter real rho_foot_tc1 = 1.7e-3;
    parameter real rho_foot_v1 = -1.07;
    parameter real rho_foot_v2 = 1.34;

    // core mirror: m3 against m1 is design data, its output conductance a fit
    parameter real mirror_ratio = 1 from (0:inf);
    parameter real g0 = 0.0125 from [0:inf);
    parameter real g_exp = 1.3;
    parameter real g_exp2 = 0;
    parameter real g_tc1 = -1.5e-3;
    parameter real g_tcx = 0;
    parameter real vsd0 = 0.6 from (0:inf);

    // amplifier offset (vb - va) and the current of amplifier and bias
    parameter real vos0 = 1.44e-4;
    parameter real vos_t1 = 7.0e-7;
    parameter real vos_t2 = 0;
    parameter real vos_v1 = 1.9e-4;
    parameter real vos_v2 = 0;
    parameter real vos_tv = 0;
    parameter real iamp0 = 7.66e-6;
    parameter real iamp_t1 = 2.9e-8;
    parameter real iamp_v1 = 5.0e-6;

    // power-down: the leakage of every block, exponential in temperature and supply
    parameter real ipd0 = 1e-9 from [0:inf);
    parameter real ipd_t1 = 0.05;
    parameter real ipd_v1 = 2;

    // trim pins, slope pins and PD switch at half the supply over a few mV
    parameter real vswitch = 0.01 from (0:inf);

    real t, dt, dv;
    real rr1, rr2a, rr2b, rr3, rru, rladder, share;
    real rru_r2, rladder_r2, share_r2, rru_foot, rladder_foot, share_foot;
    real vos, iq1, iq2, va, vb, dvbe, icore, vsd_mid, x, gds_id, i3, iamp, pd, ipd;
    real bit0, bit1, bit2, bit3, bit4, bit5;
    real slope0, slope1, slope2, slope3, slope4;
    integer k;

    analog function real vbe;
        input current, temp, vg0, vbe0, eta, n0, n1, iref, tnom;
        real current, temp, vg0, vbe0, eta, n0, n1, iref, tnom;
        real tau, vt, boltzmann, charge;
        begin
            // the fit's own constants, so model and fit agree to the microvolt
            boltzmann = 1.380649e-23;
            charge = 1.602176634e-19;
            tau = temp / tnom;
            vt = boltzmann * temp / charge;
            vbe = vg0 * (1 - tau) + vbe0 * tau - eta * vt * ln(tau)
                + (n0 + n1 * (tau - 1)) * vt * ln(current / iref);
        end
    endfunction

    analog function real level;
        input pin, supply, width;
        real pin, supply, width;
        begin
            level = 0.5 * (1 + tanh((pin - 0.5 * supply) / width));
        end
    endfunction

    analog begin
        t = $temperature;
        dt = t - tnom;
        dv = V(VDD, VSS) - vnom;

        // slope ladders at this slope code
        slope0 = level(V(SLOPE0, VSS), V(VDD, VSS), vswitch);
        slope1 = level(V(SLOPE1, VSS), V(VDD, VSS), vswitch);
        slope2 = level(V(SLOPE2, VSS), V(VDD, VSS), vswitch);
        slope3 = level(V(SLOPE3, VSS), V(VDD, VSS), vswitch);
        slope4 = level(V(SLOPE4, VSS), V(VDD, VSS), vswitch);
        rru_r2 = ru_r2 * (1 + ru_r2_tc1 * dt + ru_r2_tc2 * dt * dt);
        share_r2 = exp(rho_r2_tc1 * dt + rho_r2_v1 * dv + rho_r2_v2 * dv * dv);
        rladder_r2 = rru_r2 * (r2_ladder_fixed
            + 1 * (1 - slope0 + slope0 * rho_r2_0 * share_r2)
            + 2 * (1 - slope1 + slope1 * rho_r2_1 * share_r2)
            + 4 * (1 - slope2 + slope2 * rho_r2_2 * share_r2)
            + 8 * (1 - slope3 + slope3 * rho_r2_3 * share_r2)
            + 16 * (1 - slope4 + slope4 * rho_r2_4 * share_r2));
        rru_foot = ru_foot * (1 + ru_foot_tc1 * dt + ru_foot_tc2 * dt * dt);
        share_foot = exp(rho_foot_tc1 * dt + rho_foot_v1 * dv + rho_foot_v2 * dv * dv);
        rladder_foot = rru_foot * (foot_ladder_fixed
            + 1 * (1 - slope0 + slope0 * rho_foot_0 * share_foot)
            + 2 * (1 - slope1 + slope1 * rho_foot_1 * share_foot)
            + 4 * (1 - slope2 + slope2 * rho_foot_2 * share_foot)
            + 8 * (1 - slope3 + slope3 * rho_foot_3 * share_foot)
            + 16 * (1 - slope4 + slope4 * rho_foot_4 * share_foot));

        // resistors: r2a and r2b end in their slope ladders
        rr1 = r1 * (1 + r_tc1 * dt + r_tc2 * dt * dt);
        rr2a = r2a * (1 + r_tc1 * dt + r_tc2 * dt * dt) + rladder_r2;
        rr2b = r2b * (1 + r_tc1 * dt + r_tc2 * dt * dt) + rladder_r2;
        rr3 = r3 * (1 + r_tc1 * dt + r_tc2 * dt * dt);

        // amplifier holds vb at va + vos
        vos = vos0 + vos_t1 * dt + vos_t2 * dt * dt + vos_v1 * dv + vos_v2 * dv * dv + vos_tv * dt * dv;

        // banba core: vt ln8 (and the arrays' own difference) across r1, vbe across r2
        iq1 = iref;
        iq2 = iref;
        for (k = 0; k < 4; k = k + 1) begin
            va = vbe(iq1, t, q1_vg0, q1_vbe0, q1_eta, q1_n0, q1_n1, iref, tnom);
            vb = va + vos;
            dvbe = va - vbe(iq2, t, q2_vg0, q2_vbe0, q2_eta, q2_n0, q2_n1, iref, tnom);
            iq2 = (dvbe + vos) / rr1;
            iq1 = iq2 + vb / rr2b - va / rr2a;
        end
        va = vbe(iq1, t, q1_vg0, q1_vbe0, q1_eta, q1_n0, q1_n1, iref, tnom);
        icore = iq1 + va / rr2a;

        // m3 carries m1's current, moved by its own source-drain voltage
        vsd_mid = V(VDD, VSS) - 0.5 * (va + V(VREF, VSS));
        if (vsd_mid < 0.1)
            vsd_mid = 0.1;
        x = ln(vsd_mid / vsd0);
        gds_id = g0 * exp(-g_exp * x + g_exp2 * x * x + (g_tc1 + g_tcx * x) * dt);
        i3 = mirror_ratio * icore * (1 + gds_id * (va - V(VREF, VSS)));

        // r3 over the trim ladder at this code, over the foot ladder
        bit0 = level(V(TRIM0, VSS), V(VDD, VSS), vswitch);
        bit1 = level(V(TRIM1, VSS), V(VDD, VSS), vswitch);
        bit2 = level(V(TRIM2, VSS), V(VDD, VSS), vswitch);
        bit3 = level(V(TRIM3, VSS), V(VDD, VSS), vswitch);
        bit4 = level(V(TRIM4, VSS), V(VDD, VSS), vswitch);
        bit5 = level(V(TRIM5, VSS), V(VDD, VSS), vswitch);
        rru = ru * (1 + ru_tc1 * dt + ru_tc2 * dt * dt);
        share = exp(rho_tc1 * dt + rho_v1 * dv + rho_v2 * dv * dv);
        rladder = rru * (ladder_fixed
            + 1 * (1 - bit0 + bit0 * rho0 * share)
            + 2 * (1 - bit1 + bit1 * rho1 * share)
            + 4 * (1 - bit2 + bit2 * rho2 * share)
            + 8 * (1 - bit3 + bit3 * rho3 * share)
            + 16 * (1 - bit4 + bit4 * rho4 * share)
            + 32 * (1 - bit5 + bit5 * rho5 * share));

        // supply current: m1, m2, m3, amplifier and bias
        iamp = iamp0 + iamp_t1 * dt + iamp_v1 * dv;

        // power-down turns m3 off, so r3 and the ladders take VREF to VSS
        pd = level(V(PD, VSS), V(VDD, VSS), vswitch);
        ipd = ipd0 * exp(ipd_t1 * dt + ipd_v1 * dv);

        I(VDD, VREF) <+ (1 - pd) * i3;
        I(VREF, VSS) <+ V(VREF, VSS) / (rr3 + rladder + rladder_foot);
        I(VDD, VSS) <+ (1 - pd) * (2 * icore + iamp) + pd * ipd;
    end
endmodule
