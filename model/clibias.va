// clibias at the core's ports: DAC sink, laser replica, Vz regulator and wake-up
`include "constants.vams"
`include "disciplines.vams"

module clibias(vdd1, vdd2, vddl, vss, cath, vz, en_ref, en_mir, en_reg,
               b0, b1, b2, b3, b4, v0, v1, v2, v3, v4, v5);
    inout vdd1, vdd2, vddl, vss, cath, vz;
    input en_ref, en_mir, en_reg, b0, b1, b2, b3, b4, v0, v1, v2, v3, v4, v5;
    electrical vdd1, vdd2, vddl, vss, cath, vz;
    electrical en_ref, en_mir, en_reg, b0, b1, b2, b3, b4, v0, v1, v2, v3, v4, v5;
    electrical wake;

    // DAC
    parameter real ilsb = 0.5e-3 from (0:inf);
    parameter real w0 = 1.0 from [0:inf);
    parameter real w1 = 2.0 from [0:inf);
    parameter real w2 = 4.0 from [0:inf);
    parameter real w3 = 8.0 from [0:inf);
    parameter real w4 = 16.0 from [0:inf);
    parameter real lambda = 0.005;
    parameter real vcref = 1.2;
    parameter real vsat = 0.05 from (0:inf);
    parameter real tcdac = 0.0;

    // replica
    parameter real vk0 = 1.0;
    parameter real vstep = 5e-3;
    parameter real tcstep = 0.0;
    parameter real rrep = 20.0;
    parameter real kvdd2 = 0.0;
    parameter real vdd2ref = 2.45;
    parameter real tcrep = -2e-3;
    parameter real tref = 27.0;

    // regulator and termination
    parameter real voff = 0.0;
    parameter real aloop = 1e5 from (0:inf);
    parameter real rt = 50.0 from (0:inf);
    parameter real cz = 45e-12 from [0:inf);

    // wake-up and logic inputs
    // Not fitted: 0.3 us puts the current within 1% of final 1.4 us after the enables rise.
    parameter real tauwake = 0.3e-6 from (0:inf);
    parameter real vlogic = 0.02 from (0:inf);

    real half, code, knee, enable, dt, icode, idac, vlr, vrep;

    // Inputs are read through a tanh of their distance from vddl/2, never as events,
    // because OpenVAF gets event-driven code wrong.
    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        begin
            level = 0.5 * (1.0 + tanh((v - threshold) / width));
        end
    endfunction

    analog begin
        half = 0.5 * V(vddl, vss);

        code = w0 * level(V(b0, vss), half, vlogic) + w1 * level(V(b1, vss), half, vlogic)
             + w2 * level(V(b2, vss), half, vlogic) + w3 * level(V(b3, vss), half, vlogic)
             + w4 * level(V(b4, vss), half, vlogic);
        knee = level(V(v0, vss), half, vlogic) + 2.0 * level(V(v1, vss), half, vlogic)
             + 4.0 * level(V(v2, vss), half, vlogic) + 8.0 * level(V(v3, vss), half, vlogic)
             + 16.0 * level(V(v4, vss), half, vlogic) + 32.0 * level(V(v5, vss), half, vlogic);
        enable = level(V(en_ref, vss), half, vlogic) * level(V(en_mir, vss), half, vlogic)
               * level(V(en_reg, vss), half, vlogic);

        // wake-up state, 1 ohm and tauwake farad toward the enables
        I(wake) <+ V(wake) - enable;
        I(wake) <+ ddt(tauwake * V(wake));

        dt = $temperature - `P_CELSIUS0 - tref;

        // DAC sink
        icode = ilsb * code * (1.0 + tcdac * dt) * V(wake);
        idac = icode * (1.0 + lambda * (V(cath, vss) - vcref)) * tanh(V(cath, vss) / vsat);
        I(cath, vss) <+ idac;

        // replica: knee, laser drop from the copy current, supply and temperature
        vlr = vk0 + (vstep + tcstep * dt) * knee + rrep * icode + kvdd2 * (V(vdd2, vss) - vdd2ref) + tcrep * dt;
        vrep = V(vdd2, vss) - vlr;

        // Regulator: the error at Vz is the termination's drop over the loop gain.
        I(vz, vss) <+ V(wake) * aloop / rt * (V(vz, vss) - vrep - voff);
        I(vz, vss) <+ ddt(cz * V(vz, vss));
        I(vz, cath) <+ V(vz, cath) / rt;
    end
endmodule
