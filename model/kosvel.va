// Kosvel oscillator model: frequency against bank code, amplitude against tail code.
`include "constants.vams"
`include "disciplines.vams"

module kosvel_model(en, tail2, tail1, tail0, bank4, bank3, bank2, bank1, bank0, freq, amp, flag);
    input en, tail2, tail1, tail0, bank4, bank3, bank2, bank1, bank0;
    output freq, amp, flag;
    electrical en, tail2, tail1, tail0, bank4, bank3, bank2, bank1, bank0, freq, amp, flag;
    electrical lag;

    // Defaults are the fit of the model bench at the typical corner.

    // LOGIC, LAG AND FLAG
    parameter real vlogic = 1.2 from (0:inf);
    parameter real tau = 15e-9 from [10e-9:20e-9];
    parameter real vtrip = 0.70 from (0:inf);           // Vpp
    parameter real trip_width = 2e-3 from (0:inf);      // Vpp

    // TANK COIL, DIFFERENTIAL
    parameter real l_tank = 2.5321e-9 from (0:inf);
    parameter real r_tank = 3.7618 from [0:inf);        // at the corner's temperature
    parameter real c_tank = 12.453e-15 from [0:inf);    // across the coil
    // Each end to the substrate: oxide capacitance, then the substrate's R and C in parallel
    parameter real c_ox_tank = 45.705e-15 from [0:inf); // 0 leaves the end out
    parameter real r_sub_tank = 2.4599e3 from [0:inf);
    parameter real c_sub_tank = 21.399e-15 from [0:inf);

    // GATE COIL, EACH SIDE
    // The coil is a pi section: the series arm, and an end to the substrate at the
    // drain and at the gate. The series resistance is r_gate_lo and r_gate_hi.
    parameter real l_gate = 10.832e-9 from (0:inf);
    parameter real c_gate_coil = 5.3225e-15 from [0:inf); // across the series arm
    parameter real c_ox_drain = 37.403e-15 from [0:inf); // end at the drain
    parameter real r_sub_drain = 2.7899e3 from [0:inf);
    parameter real c_sub_drain = 18.898e-15 from [0:inf);
    parameter real c_ox_gate = 37.403e-15 from [0:inf); // end at the gate
    parameter real r_sub_gate = 2.7899e3 from [0:inf);
    parameter real c_sub_gate = 18.898e-15 from [0:inf);

    // BANK, DIFFERENTIAL
    parameter real c_bit0 = 22.178e-15 from [0:inf);
    parameter real c_bit1 = 48.186e-15 from [0:inf);
    parameter real c_bit2 = 88.254e-15 from [0:inf);
    parameter real c_bit3 = 166.95e-15 from [0:inf);
    parameter real c_bit4 = 315.42e-15 from [0:inf);
    // Coupling between the bottom plates of two bits, added when both are on
    parameter real c_pair01 = -7.4785e-15;
    parameter real c_pair02 = -0.77722e-15;
    parameter real c_pair03 = -0.48722e-15;
    parameter real c_pair04 = -1.274e-15;
    parameter real c_pair12 = -8.4642e-15;
    parameter real c_pair13 = -0.67435e-15;
    parameter real c_pair14 = -3.5365e-15;
    parameter real c_pair23 = -11.737e-15;
    parameter real c_pair24 = -4.6748e-15;
    parameter real c_pair34 = -17.826e-15;
    parameter real g_bit0 = 6.3409e-6 from [0:inf);     // at f_bank, rising as f^2
    parameter real g_bit1 = 11.322e-6 from [0:inf);
    parameter real g_bit2 = 20.786e-6 from [0:inf);
    parameter real g_bit3 = 41.284e-6 from [0:inf);
    parameter real g_bit4 = 81.012e-6 from [0:inf);
    parameter real f_bank = 2.425e9 from (0:inf);

    // LOADS ON THE TANK, DIFFERENTIAL
    parameter real c_load = 22.182e-15 from [0:inf);
    parameter real g_load = 5.5061e-6 from [0:inf);

    // CORE AT BANK CODE 0 AND TAIL CODE 4, FROM DRIVEN RUNS
    parameter real vpp_lo = 0.80562 from (0:inf);       // drive amplitudes of the fit
    parameter real vpp_hi = 1.2039 from (0:inf);
    parameter real cd_lo = 1.0381e-12 from [0:inf);     // differential, drains and bank code 0
    parameter real cd_hi = 1.0832e-12 from [0:inf);
    parameter real cg_lo = 233.63e-15 from [0:inf);     // each gate; 0 leaves the gate path out
    parameter real cg_hi = 226.89e-15 from [0:inf);
    // Series resistance of each gate path: the coil's, less what the pair's gate gives back
    parameter real r_gate_lo = 26.804 from [0:inf);
    parameter real r_gate_hi = 20.736 from [0:inf);
    // Pair's in-phase peak current over the tail current
    parameter real fund_lo = 0.73992;                   // with no gate conductance
    parameter real fund_hi = 0.69802;
    parameter real fund_gate_lo = 128.14;               // rise per siemens of gate conductance
    parameter real fund_gate_hi = 149.69;

    // TAIL
    parameter real i_fixed = 1.2402e-3 from [0:inf);
    parameter real i_bit0 = 304.59e-6 from [0:inf);
    parameter real i_bit1 = 609.14e-6 from [0:inf);
    parameter real i_bit2 = 1.2181e-3 from [0:inf);
    parameter real i_code4 = 2.4598e-3 from (0:inf);    // tail current of the driven runs
    parameter real i_code0 = 1.238e-3 from (0:inf);

    // CORE AT TAIL CODE 0, FROM DRIVEN RUNS AT THE MIDDLE FREQUENCY
    // Both follow the tail current on a line through codes 0 and 4.
    parameter real dcd_lo = 16.777e-15;                 // drain capacitance added at code 0
    parameter real dcd_hi = 8.6308e-15;
    parameter real ratio_lo = 0.45646 from (0:inf);     // core conductance, code 0 over code 4
    parameter real ratio_hi = 0.34604 from (0:inf);

    // SOLVER
    parameter real f_scan = 1e9 from (0:inf);           // lowest frequency searched
    parameter real vpp_scan = 0.02 from (0:inf);        // lowest amplitude searched
    parameter integer outer = 6 from [1:50];

    real bit_b0, bit_b1, bit_b2, bit_b3, bit_b4, bit_t0, bit_t1, bit_t2, on;
    real c_bank, g_bank, i_tail, step_tail, share, c_shunt, g_fixed, i_lo, i_hi;
    real vpp, f, f_low, f_high, f_try, v_low, v_high, v_try, target;
    integer step, outer_step;

    // Smooth logic level
    analog function real level;
        input v, vlogic;
        real v, vlogic;
        begin
            level = 0.5 * (1.0 + tanh((v - 0.5 * vlogic) / (0.02 * vlogic)));
        end
    endfunction

    // Conductance (part 0) or susceptance (part 1) of a coil end to the substrate:
    // c_ox in series with r_sub and c_sub in parallel.
    analog function real substrate;
        input f, c_ox, r_sub, c_sub, part;
        real f, c_ox, r_sub, c_sub;
        integer part;
        real w, den, zr, zi, mag;
        begin
            if (c_ox > 0.0) begin
                w = 2.0 * `M_PI * f;
                den = 1.0 + pow(w * r_sub * c_sub, 2);
                zr = r_sub / den;
                zi = -w * r_sub * r_sub * c_sub / den - 1.0 / (w * c_ox);
                mag = zr * zr + zi * zi;
                if (part == 0)
                    substrate = zr / mag;
                else
                    substrate = -zi / mag;
            end else
                substrate = 0.0;
        end
    endfunction

    // Conductance (part 0) or susceptance (part 1) of the coil ends across the tank: the
    // tank coil's two ends and the gate coils' ends at the drains, each pair in series.
    analog function real coil_ends;
        input f, c_ox_tank, r_sub_tank, c_sub_tank, c_ox_drain, r_sub_drain, c_sub_drain, part;
        real f, c_ox_tank, r_sub_tank, c_sub_tank, c_ox_drain, r_sub_drain, c_sub_drain;
        integer part;
        begin
            coil_ends = 0.5 * (substrate(f, c_ox_tank, r_sub_tank, c_sub_tank, part)
                             + substrate(f, c_ox_drain, r_sub_drain, c_sub_drain, part));
        end
    endfunction

    // Conductance (part 0) or susceptance (part 1) of both gate paths in series across
    // the tank. Each is r_gate in series with l_gate, c_gate_coil across both, then the
    // gate node with the gate coil's end and the gate capacitance.
    analog function real gate_path;
        input f, l_gate, c_gate_coil, r_gate, c_gate, c_ox_gate, r_sub_gate, c_sub_gate, part;
        real f, l_gate, c_gate_coil, r_gate, c_gate, c_ox_gate, r_sub_gate, c_sub_gate;
        integer part;
        real w, den, yr, yi, mag, zr, zi;
        begin
            if (c_gate > 0.0) begin
                w = 2.0 * `M_PI * f;

                // series arm
                den = r_gate * r_gate + w * w * l_gate * l_gate;
                yr = r_gate / den;
                yi = -w * l_gate / den + w * c_gate_coil;
                mag = yr * yr + yi * yi;
                zr = yr / mag;
                zi = -yi / mag;

                // gate node
                yr = substrate(f, c_ox_gate, r_sub_gate, c_sub_gate, 0);
                yi = substrate(f, c_ox_gate, r_sub_gate, c_sub_gate, 1) + w * c_gate;
                mag = yr * yr + yi * yi;
                zr = zr + yr / mag;
                zi = zi - yi / mag;

                // both sides in series
                mag = zr * zr + zi * zi;
                if (part == 0)
                    gate_path = 0.5 * zr / mag;
                else
                    gate_path = -0.5 * zi / mag;
            end else
                gate_path = 0.0;
        end
    endfunction

    // Im Y across the tank: the coil, c_shunt, the coil ends, and the core's fit at both
    // drives, weighted by share. It rises with f up to the gate resonance.
    analog function real susceptance;
        input f, share, c_shunt, l_tank, r_tank, l_gate, c_gate_coil, r_gate_lo, r_gate_hi, cg_lo, cg_hi,
              cd_lo, cd_hi, c_ox_tank, r_sub_tank, c_sub_tank, c_ox_drain, r_sub_drain, c_sub_drain,
              c_ox_gate, r_sub_gate, c_sub_gate;
        real f, share, c_shunt, l_tank, r_tank, l_gate, c_gate_coil, r_gate_lo, r_gate_hi, cg_lo, cg_hi,
             cd_lo, cd_hi, c_ox_tank, r_sub_tank, c_sub_tank, c_ox_drain, r_sub_drain, c_sub_drain,
             c_ox_gate, r_sub_gate, c_sub_gate;
        real w;
        begin
            w = 2.0 * `M_PI * f;
            susceptance = w * c_shunt - w * l_tank / (r_tank * r_tank + w * w * l_tank * l_tank)
                        + coil_ends(f, c_ox_tank, r_sub_tank, c_sub_tank, c_ox_drain, r_sub_drain, c_sub_drain, 1)
                        + (1.0 - share) * (w * cd_lo + gate_path(f, l_gate, c_gate_coil, r_gate_lo, cg_lo,
                                                                 c_ox_gate, r_sub_gate, c_sub_gate, 1))
                        + share * (w * cd_hi + gate_path(f, l_gate, c_gate_coil, r_gate_hi, cg_hi,
                                                         c_ox_gate, r_sub_gate, c_sub_gate, 1));
        end
    endfunction

    // In-phase peak current that the core gives at one drive of the fit. The pair's
    // share over the tail current is linear in the gate path's conductance, which
    // stands for the gate drive near the gate resonance.
    analog function real core_current;
        input f, vpp, i_code4, fund, fund_gate, l_gate, c_gate_coil, r_gate, c_gate, c_ox_gate, r_sub_gate,
              c_sub_gate;
        real f, vpp, i_code4, fund, fund_gate, l_gate, c_gate_coil, r_gate, c_gate, c_ox_gate, r_sub_gate,
             c_sub_gate;
        real g_gate;
        begin
            g_gate = gate_path(f, l_gate, c_gate_coil, r_gate, c_gate, c_ox_gate, r_sub_gate, c_sub_gate, 0);
            core_current = i_code4 * (fund + fund_gate * g_gate) - 0.5 * vpp * g_gate;
        end
    endfunction

    // Net in-phase peak current into the tank at vpp, positive while the amplitude grows
    analog function real balance;
        input vpp, vpp_lo, vpp_hi, i_lo, i_hi, ratio_lo, ratio_hi, step_tail, g_fixed;
        real vpp, vpp_lo, vpp_hi, i_lo, i_hi, ratio_lo, ratio_hi, step_tail, g_fixed;
        real share;
        begin
            share = (vpp - vpp_lo) / (vpp_hi - vpp_lo);
            balance = (i_lo + share * (i_hi - i_lo)) * (1.0 + step_tail * (ratio_lo + share * (ratio_hi - ratio_lo) - 1.0))
                    - 0.5 * vpp * g_fixed;
        end
    endfunction

    analog begin
        // CODES
        bit_b0 = level(V(bank0), vlogic);
        bit_b1 = level(V(bank1), vlogic);
        bit_b2 = level(V(bank2), vlogic);
        bit_b3 = level(V(bank3), vlogic);
        bit_b4 = level(V(bank4), vlogic);
        bit_t0 = level(V(tail0), vlogic);
        bit_t1 = level(V(tail1), vlogic);
        bit_t2 = level(V(tail2), vlogic);
        on = level(V(en), vlogic);

        c_bank = c_bit0 * bit_b0 + c_bit1 * bit_b1 + c_bit2 * bit_b2 + c_bit3 * bit_b3 + c_bit4 * bit_b4
               + c_pair01 * bit_b0 * bit_b1 + c_pair02 * bit_b0 * bit_b2 + c_pair03 * bit_b0 * bit_b3
               + c_pair04 * bit_b0 * bit_b4 + c_pair12 * bit_b1 * bit_b2 + c_pair13 * bit_b1 * bit_b3
               + c_pair14 * bit_b1 * bit_b4 + c_pair23 * bit_b2 * bit_b3 + c_pair24 * bit_b2 * bit_b4
               + c_pair34 * bit_b3 * bit_b4;
        g_bank = g_bit0 * bit_b0 + g_bit1 * bit_b1 + g_bit2 * bit_b2 + g_bit3 * bit_b3 + g_bit4 * bit_b4;
        i_tail = i_fixed + i_bit0 * bit_t0 + i_bit1 * bit_t1 + i_bit2 * bit_t2;
        step_tail = (i_tail - i_code4) / (i_code0 - i_code4);    // 0 at tail code 4, 1 at code 0

        // FREQUENCY AND AMPLITUDE
        // The core's susceptance and current are taken at each drive of the fit and
        // weighted linearly in vpp. The susceptance follows the amplitude and the loss
        // follows the frequency, so the two solutions alternate until they agree.
        vpp = 0.5 * (vpp_lo + vpp_hi);
        f = f_scan;
        for (outer_step = 0; outer_step < outer; outer_step = outer_step + 1) begin
            share = (vpp - vpp_lo) / (vpp_hi - vpp_lo);
            c_shunt = c_tank + c_bank + c_load + step_tail * (dcd_lo + share * (dcd_hi - dcd_lo));

            // lower root of Im Y: first sign change above f_scan, then bisection
            f_low = f_scan;
            f_high = f_scan;
            step = 0;
            while (step < 400 && susceptance(f_high, share, c_shunt, l_tank, r_tank, l_gate, c_gate_coil,
                                             r_gate_lo, r_gate_hi, cg_lo, cg_hi, cd_lo, cd_hi,
                                             c_ox_tank, r_sub_tank, c_sub_tank, c_ox_drain, r_sub_drain,
                                             c_sub_drain, c_ox_gate, r_sub_gate, c_sub_gate) < 0.0) begin
                f_low = f_high;
                f_high = f_high * 1.01;
                step = step + 1;
            end
            for (step = 0; step < 48; step = step + 1) begin
                f_try = 0.5 * (f_low + f_high);
                if (susceptance(f_try, share, c_shunt, l_tank, r_tank, l_gate, c_gate_coil,
                                r_gate_lo, r_gate_hi, cg_lo, cg_hi, cd_lo, cd_hi,
                                c_ox_tank, r_sub_tank, c_sub_tank, c_ox_drain, r_sub_drain,
                                c_sub_drain, c_ox_gate, r_sub_gate, c_sub_gate) < 0.0)
                    f_low = f_try;
                else
                    f_high = f_try;
            end
            f = 0.5 * (f_low + f_high);

            // loss at f besides the core: coil, coil ends, bank and loads
            g_fixed = r_tank / (r_tank * r_tank + pow(2.0 * `M_PI * f * l_tank, 2))
                    + coil_ends(f, c_ox_tank, r_sub_tank, c_sub_tank, c_ox_drain, r_sub_drain, c_sub_drain, 0)
                    + g_bank * pow(f / f_bank, 2) + g_load;
            i_lo = core_current(f, vpp_lo, i_code4, fund_lo, fund_gate_lo, l_gate, c_gate_coil, r_gate_lo, cg_lo,
                                c_ox_gate, r_sub_gate, c_sub_gate);
            i_hi = core_current(f, vpp_hi, i_code4, fund_hi, fund_gate_hi, l_gate, c_gate_coil, r_gate_hi, cg_hi,
                                c_ox_gate, r_sub_gate, c_sub_gate);

            // amplitude where the current meets the loss: first sign change above vpp_scan
            v_low = vpp_scan;
            v_high = vpp_scan;
            step = 0;
            while (step < 400 && balance(v_high, vpp_lo, vpp_hi, i_lo, i_hi, ratio_lo, ratio_hi,
                                         step_tail, g_fixed) > 0.0) begin
                v_low = v_high;
                v_high = v_high * 1.02;
                step = step + 1;
            end
            if (step == 0)
                vpp = 0.0;
            else begin
                for (step = 0; step < 40; step = step + 1) begin
                    v_try = 0.5 * (v_low + v_high);
                    if (balance(v_try, vpp_lo, vpp_hi, i_lo, i_hi, ratio_lo, ratio_hi, step_tail, g_fixed) > 0.0)
                        v_low = v_try;
                    else
                        v_high = v_try;
                end
                vpp = 0.5 * (v_low + v_high);
            end
        end

        target = on * vpp;

        // OUTPUTS
        V(freq) <+ f * 1e-9;
        I(lag) <+ V(lag) - target;
        I(lag) <+ tau * ddt(V(lag));
        V(amp) <+ V(lag);
        V(flag) <+ on * vlogic * 0.5 * (1.0 + tanh((V(lag) - vtrip) / trip_width));
    end
endmodule
