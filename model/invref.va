// invref_model: the invref buffer core at its pins, a two-stage Miller OTA
// around its rest point with the slew limits of its tail and sink

`include "disciplines.vams"

module invref_model(inp, inn, out, vss);
    inout inp, inn, out, vss;
    electrical inp, inn, out, vss;
    electrical d3, x1, xz;

    // first stage
    parameter real gm1 = 390e-6 from (0:inf);
    parameter real go1 = 21e-6 from (0:inf);
    parameter real c1 = 0.9e-12 from [0:inf);
    parameter real i5 = 60e-6 from (0:inf);

    // mirror
    parameter real gm3 = 545e-6 from (0:inf);
    parameter real c3 = 0.41e-12 from [0:inf);
    parameter real nvt3 = 30e-3 from (0:inf);

    // compensation
    parameter real cc = 0.77e-12 from [0:inf);
    parameter real rz = 690 from (0:inf);
    parameter real cgd = 0.21e-12 from [0:inf);

    // second stage
    parameter real gm6 = 4.8e-3 from (0:inf);
    parameter real go2 = 90e-6 from (0:inf);
    parameter real c2 = 0.34e-12 from [0:inf);
    parameter real i7 = 220e-6 from (0:inf);
    parameter real nvt6 = 29e-3 from (0:inf);

    // input
    parameter real cin = 56e-15 from [0:inf);
    parameter real cpair = 29e-15 from [0:inf);

    // rest levels
    parameter real vx1 = 0.81;
    parameter real vout = 0.75;

    // EKV inversion level q0 of a device at rest, from (1 - exp(-q0))/q0 = gm nVT/I.
    // Newton from 1/ratio approaches the root from above without overshoot.
    analog function real inversion;
        input ratio;
        real ratio;
        integer k;
        begin
            if (ratio <= 0 || ratio >= 1)
                $fatal(1, "invref_model: gm*nvt/I = %g, must lie between 0 and 1", ratio);
            inversion = 1/ratio;
            for (k = 0; k < 40; k = k + 1)
                inversion = inversion - (1 - exp(-inversion) - ratio*inversion)/(exp(-inversion) - ratio);
        end
    endfunction

    // EKV current over its rest value, for a rise of VSG of `rise` times 2 nVT
    analog function real ekv;
        input rise, q0;
        real rise, q0, z, q;
        begin
            z = ln(exp(q0) - 1) + rise;
            if (z > 40)
                q = z;
            else
                q = ln(1 + exp(z));
            ekv = q*q/(q0*q0);
        end
    endfunction

    real q3, q6, id, i1, i2, i3, i6;

    analog begin
        q3 = inversion(gm3*nvt3/(i5/2));
        q6 = inversion(gm6*nvt6/i7);

        // input pair, limited by the tail current
        id = i5*tanh(gm1*V(inp, inn)/i5);
        i1 = i5/2 - id/2;
        i2 = i5/2 + id/2;
        I(inp, vss) <+ (cin - cpair)*ddt(V(inp, vss));
        I(inp, inn) <+ cpair*ddt(V(inp, inn));

        // mirror: M3 takes M1's current at its gate d3, whose voltage here is
        // the rise above rest, and M4 copies it into x1
        i3 = i5/2*ekv(-V(d3, vss)/(2*nvt3), q3);
        I(d3, vss) <+ i1 - i3 + c3*ddt(V(d3, vss));
        I(x1, vss) <+ i2 - i3 + go1*(V(x1, vss) - vx1) + c1*ddt(V(x1, vss));

        // Cc through Rz, and the gate-drain coupling of M6
        I(x1, xz) <+ V(x1, xz)/rz;
        I(xz, out) <+ cc*ddt(V(xz, out));
        I(x1, out) <+ cgd*ddt(V(x1, out));

        // M6 sources i6, M7 is a fixed sink
        i6 = i7*ekv((vx1 - V(x1, vss))/(2*nvt6), q6);
        I(out, vss) <+ i7 - i6 + go2*(V(out, vss) - vout) + c2*ddt(V(out, vss));
    end
endmodule
