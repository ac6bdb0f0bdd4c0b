// Quadrature oscillator as a phase integrator with a band table and a linear tuning curve
`include "disciplines.vams"
`include "constants.vams"

module wq_qvco(ip, in, qp, qn, vtune, b0, b1, b2, b3, t0, t1, t2, t3, t4, en, vdd, vss);
    inout ip, in, qp, qn, vtune, b0, b1, b2, b3, t0, t1, t2, t3, t4, en, vdd, vss;
    electrical ip, in, qp, qn, vtune, b0, b1, b2, b3, t0, t1, t2, t3, t4, en, vdd, vss;
    electrical excess;

    // band table at vcenter, code 0 lowest as in the transistor bank
    parameter real f0 = 2.28000e9;
    parameter real f1 = 2.30933e9;
    parameter real f2 = 2.33867e9;
    parameter real f3 = 2.36800e9;
    parameter real f4 = 2.39733e9;
    parameter real f5 = 2.42667e9;
    parameter real f6 = 2.45600e9;
    parameter real f7 = 2.48533e9;
    parameter real f8 = 2.51467e9;
    parameter real f9 = 2.54400e9;
    parameter real f10 = 2.57333e9;
    parameter real f11 = 2.60267e9;
    parameter real f12 = 2.63200e9;
    parameter real f13 = 2.66133e9;
    parameter real f14 = 2.69067e9;
    parameter real f15 = 2.72000e9;

    // tuning
    parameter real kvco = 50e6;
    parameter real vcenter = 0.85;
    parameter real kvco2 = 0;

    // I/Q lead in degrees: 90 + trim_deg * (trim - trim_center) + iq_error_deg
    parameter real trim_deg = -0.7;
    parameter real trim_center = 15.5;
    parameter real iq_error_deg = 0;

    // output: single-ended peak around vdd, tanh shaping, source resistance
    parameter real amplitude = 0.5 from (0:inf);
    parameter real sharpness = 1.5 from (0:inf);
    parameter real rout = 25 from (0:inf);

    // the phase node holds only the cycles gained over fnominal * t, to keep its value small
    parameter real fnominal = 2.5e9 from (0:inf);

    // Long loop runs set divide = 32, so the outputs run at the divider's rate and the time step
    // follows the reference instead of the carrier. phase0 is the cycle count at t = 0.
    parameter real divide = 1 from [1:inf);
    parameter real phase0 = 0;

    real supply, w0, w1, w2, w3, fband, fk, product, dv, freq;
    real trim, lead, cycles, on, si, sq;
    integer k;

    analog function real weight;
        input v, threshold;
        real v, threshold;
        weight = 0.5 * (1 + tanh((v - threshold) / 0.05));
    endfunction

    analog begin
        supply = V(vdd, vss);

        // band: multilinear blend of the table, exact at logic levels
        w0 = weight(V(b0, vss), 0.5 * supply);
        w1 = weight(V(b1, vss), 0.5 * supply);
        w2 = weight(V(b2, vss), 0.5 * supply);
        w3 = weight(V(b3, vss), 0.5 * supply);
        fband = 0;
        for (k = 0; k < 16; k = k + 1) begin
            case (k)
                0: fk = f0;
                1: fk = f1;
                2: fk = f2;
                3: fk = f3;
                4: fk = f4;
                5: fk = f5;
                6: fk = f6;
                7: fk = f7;
                8: fk = f8;
                9: fk = f9;
                10: fk = f10;
                11: fk = f11;
                12: fk = f12;
                13: fk = f13;
                14: fk = f14;
                default: fk = f15;
            endcase
            product = ((k % 2) ? w0 : 1 - w0) * (((k / 2) % 2) ? w1 : 1 - w1)
                    * (((k / 4) % 2) ? w2 : 1 - w2) * (((k / 8) % 2) ? w3 : 1 - w3);
            fband = fband + product * fk;
        end

        // tuning curve
        dv = V(vtune, vss) - vcenter;
        freq = fband + kvco * dv + kvco2 * dv * dv;

        // trim
        trim = weight(V(t0, vss), 0.5 * supply) + 2 * weight(V(t1, vss), 0.5 * supply)
             + 4 * weight(V(t2, vss), 0.5 * supply) + 8 * weight(V(t3, vss), 0.5 * supply)
             + 16 * weight(V(t4, vss), 0.5 * supply);
        lead = 90 + trim_deg * (trim - trim_center) + iq_error_deg;

        // phase
        V(excess) <+ idt(freq - fnominal, 0);
        cycles = (phase0 + fnominal * $abstime + V(excess)) / divide;

        // tank voltages
        on = weight(V(en, vss), 0.5 * supply);
        si = tanh(sharpness * sin(`M_TWO_PI * cycles)) / tanh(sharpness);
        sq = tanh(sharpness * sin(`M_TWO_PI * cycles - lead * `M_PI / 180)) / tanh(sharpness);
        I(ip, vss) <+ (V(ip, vss) - (supply + on * amplitude * si)) / rout;
        I(in, vss) <+ (V(in, vss) - (supply - on * amplitude * si)) / rout;
        I(qp, vss) <+ (V(qp, vss) - (supply + on * amplitude * sq)) / rout;
        I(qn, vss) <+ (V(qn, vss) - (supply - on * amplitude * sq)) / rout;
    end
endmodule
