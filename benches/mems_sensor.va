`include "constants.vams"
`include "disciplines.vams"

module mems_sensor(rotor, stator_p, stator_n, fnoise, xnm);
    inout rotor, stator_p, stator_n, fnoise, xnm;
    electrical rotor, stator_p, stator_n, fnoise, xnm;

    // position in nm and velocity in um/s, so node tolerances fit the mechanics
    electrical x, v;

    (* type="instance" *) parameter real m = 2.64e-7 from (0:inf);
    (* type="instance" *) parameter real d0 = 2e-6 from (0:inf);
    (* type="instance" *) parameter real c0 = 7e-12 from (0:inf);
    (* type="instance" *) parameter real k = 53.9 from (0:inf);
    (* type="instance" *) parameter real b = 6.3e-3 from [0:inf);
    (* type="instance" *) parameter real stop = 1e-6 from (0:inf);
    (* type="instance" *) parameter real k_stop = 5e4 from [0:inf);
    (* type="instance" *) parameter real b_stop = 0.2 from [0:inf);
    (* type="instance" *) parameter real accel_g = 0;
    (* type="instance" *) parameter real x0 = 0;
    (* type="instance" *) parameter real v0 = 0;
    (* type="instance" *) parameter integer init_static = 0 from [0:1];

    real pos, vel, gap_p, gap_n, vp, vn, cp, cn, f_total, f_stop;
    real hold;

    analog begin
        pos = V(x) * 1e-9;
        vel = V(v) * 1e-6;

        // gaps floored so newton trials past the stops stay finite
        gap_p = max(d0 - pos, 0.02 * d0);
        gap_n = max(d0 + pos, 0.02 * d0);

        vp = V(stator_p, rotor);
        vn = V(stator_n, rotor);
        cp = c0 * d0 / gap_p;
        cn = c0 * d0 / gap_n;

        I(stator_p, rotor) <+ ddt(cp * vp);
        I(stator_n, rotor) <+ ddt(cn * vn);

        // end stops
        if (pos > stop)
            f_stop = -k_stop * (pos - stop) - b_stop * vel;
        else if (pos < -stop)
            f_stop = -k_stop * (pos + stop) - b_stop * vel;
        else
            f_stop = 0;

        f_total = m * accel_g * 9.80665
              + 0.5 * c0 * d0 * vp * vp / (gap_p * gap_p)
              - 0.5 * c0 * d0 * vn * vn / (gap_n * gap_n)
              + V(fnoise) + f_stop;

        // the operating point at time zero pins x0 and v0 unless init_static is set
        hold = (init_static == 0 && $abstime <= 0) ? 1 : 0;

        // rows scaled to about 1 at full scale
        I(x) <+ ddt(V(x)) * 1e-3;
        I(v) <+ ddt(m * 1e-6 * V(v)) * 1e6;
        if (hold > 0.5) begin
            I(x) <+ V(x) - x0 * 1e9;
            I(v) <+ V(v) - v0 * 1e6;
        end else begin
            I(x) <+ -V(v);
            I(v) <+ (b * vel + k * pos - f_total) * 1e6;
        end

        I(fnoise) <+ V(fnoise) * 1e-12;
        V(xnm) <+ V(x);
    end
endmodule
