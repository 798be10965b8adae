// Real-number model of the Balqua pixel. Each phase of a detection is the
// linear circuit of the double-terminal paper's Section II (Fig. 3), and both
// terminals follow the two-pole, one-zero step response of its eq. (1) to (3),
// started from the voltages where the previous phase ended. Phases change on
// events (sense crossing plus loop delay, avalanche current below I_TH, DONE,
// reset release, switch release), and a 5 ps loop evaluates the closed forms
// to find the crossings and to integrate the avalanche charge.
`timescale 1ps / 1fs

module balqua_pixel #(
    // SPAD bench model and top-level wiring
    parameter real V_BD = 7.0,
    parameter real R_SP = 1e3,
    parameter real C_SP = 80e-15,
    parameter real C_AS = 40e-15,
    parameter real C_KS = 150e-15,
    parameter real I_TH = 100e-6,
    parameter real C_WA = 10e-15,
    parameter real C_WK = 10e-15,

    // fitted from block runs
    parameter real C_AQC = 40e-15,
    parameter real C_KSW = 11e-15,
    parameter real R_KQ = 10e3,
    parameter real R_Q = 560.0,
    parameter real I_RS = 1.9e-3,
    parameter real R_RS = 550.0,
    parameter real V_TH = 1.18,
    parameter real T_LOOP = 0.9e-9,
    parameter real T_HO0 = 1.92e-9,
    parameter real T_HO1 = 2.92e-9,
    parameter real T_HO2 = 4.01e-9,
    parameter real T_HO3 = 5.14e-9,
    parameter real T_HO4 = 6.25e-9,
    parameter real T_HO5 = 7.43e-9,
    parameter real T_HO6 = 8.61e-9,
    parameter real T_HO7 = 9.86e-9,
    parameter real T_RS = 1.0e-9,
    parameter real T_LS = -0.25e-9,
    parameter real W_MONO = 1.75e-9,
    parameter real R_SW = 800.0,
    parameter real T_CLR = 0.6e-9
) (
    input real vdd,
    input real vq,
    input real vk,
    input real vkl,
    input wire [2:0] ho,
    input wire photon,
    output real anode,
    output real cathode,
    output reg out
);

    // The 1 uA keeper is the anode's only path outside quench and reset. We
    // take it as 1 MOhm to ground, which carries its 1 uA with the anode near
    // 1 V, so the paper's R_a of the passive phase is this resistor.
    localparam real R_KEEP = 1e6;

    // Below about twice the devices' threshold the sequencer holds no state,
    // so the logic is kept idle until VDD (and VK - VKL for the monostable)
    // is above this level.
    localparam real V_LOGIC = 2.0;

    localparam real STEP = 5e-12;
    localparam real NEVER = 1.0;

    localparam real C_A = C_AS + C_WA + C_AQC;
    localparam real C_K = C_KS + C_WK + C_KSW;

    // Observables
    real charge, quench_delay, dead_time;
    integer detections, phase;

    // Circuit of the present phase
    reg avalanche, quench, reset, saturated, switched, blank, latch, waiting, timing;
    real t0, v_a0, v_k0;
    real tau_h, tau_l, tau_z_a, tau_z_k, A_a, B_a, A_k, B_k, P_a, P_k;
    real vq_used, vk_used;

    // Events
    real t_now, t_photon, t_quench, t_switch_on, t_switch_off, t_release, t_clear;
    real progress, i_sp;
    reg lifted, shifted, detected;

    function real parallel(input real x, input real y);
        parallel = x * y / (x + y);
    endfunction

    function real t_ho(input [2:0] code);
        case (code)
            3'd0: t_ho = T_HO0;
            3'd1: t_ho = T_HO1;
            3'd2: t_ho = T_HO2;
            3'd3: t_ho = T_HO3;
            3'd4: t_ho = T_HO4;
            3'd5: t_ho = T_HO5;
            3'd6: t_ho = T_HO6;
            3'd7: t_ho = T_HO7;
            // an undriven code gets the longest hold-off, the safe side for after-pulsing
            default: t_ho = T_HO7;
        endcase
    endfunction

    // eq. (2) for both nodes, v(t) = v0 + V0 P (1 - A exp(-t/tau_h) - B exp(-t/tau_l)),
    // with the step amplitude V0 folded into P
    task evaluate(input real t);
        real decay_h, decay_l;
        begin
            decay_h = $exp(-(t - t0) / tau_h);
            decay_l = $exp(-(t - t0) / tau_l);
            anode = v_a0 + P_a * (1.0 - A_a * decay_h - B_a * decay_l);
            cathode = v_k0 + P_k * (1.0 - A_k * decay_h - B_k * decay_l);
            i_sp = avalanche ? (cathode - anode - V_BD) / R_SP : 0.0;
        end
    endtask

    // New phase from the boundary values at time t. R_a, V_a and I_a are the
    // anode's equivalent resistance, its source and a current into the node
    // (the reset nMOS in saturation), and R_k is the cathode's to VK.
    task begin_phase(input real t);
        real R_a, V_a, I_a, R_k, a, b, root, i_inf, v_a_inf, v_k_inf;
        real i_a, i_k, det_c, slope_a, slope_k;
        begin
            evaluate(t);
            t0 = t;
            v_a0 = anode;
            v_k0 = cathode;
            vq_used = vq;
            vk_used = vk;

            R_a = R_KEEP;
            V_a = 0.0;
            I_a = 0.0;
            if (quench) begin
                // eq. (16)
                R_a = R_Q;
                V_a = vq;
            end else if (reset && saturated) begin
                I_a = -I_RS;
            end else if (reset) begin
                // eq. (37)
                R_a = parallel(R_RS, R_KEEP);
            end
            R_k = switched ? parallel(R_KQ, R_SW) : R_KQ;

            // denominator a s^2 + b s + 1, eq. (8), (9) with the avalanche and eq. (27), (28) without
            det_c = C_A * C_K + C_A * C_SP + C_K * C_SP;
            if (avalanche) begin
                a = R_k * R_a * R_SP / (R_k + R_SP + R_a) * det_c;
                b = C_A * parallel(R_a, R_SP + R_k) + C_K * parallel(R_k, R_SP + R_a)
                    + C_SP * parallel(R_SP, R_a + R_k);
            end else begin
                a = R_a * R_k * det_c;
                b = R_a * (C_A + C_SP) + R_k * (C_K + C_SP);
            end
            root = $sqrt(b * b - 4.0 * a);
            tau_l = (b + root) / 2.0;
            tau_h = a / tau_l;

            // final values of the phase's own circuit, in place of the paper's
            // final-value matching of eq. (20) to (23)
            if (avalanche) begin
                i_inf = (vk - V_BD - V_a - I_a * R_a) / (R_k + R_SP + R_a);
                v_a_inf = V_a + (I_a + i_inf) * R_a;
                v_k_inf = vk - i_inf * R_k;
            end else begin
                v_a_inf = V_a + I_a * R_a;
                v_k_inf = vk;
            end
            P_a = v_a_inf - v_a0;
            P_k = v_k_inf - v_k0;

            // The zero follows from each node's slope at the start, which the
            // charge on the capacitors fixes. That carries the boundary values
            // across the change of circuit.
            i_a = (V_a - v_a0) / R_a + I_a + i_sp;
            i_k = (vk - v_k0) / R_k - i_sp;
            slope_a = ((C_K + C_SP) * i_a + C_SP * i_k) / det_c;
            slope_k = (C_SP * i_a + (C_A + C_SP) * i_k) / det_c;
            if (P_a == 0.0) P_a = 1e-12;
            if (P_k == 0.0) P_k = 1e-12;
            tau_z_a = tau_h + tau_l - slope_a * tau_h * tau_l / P_a;
            tau_z_k = tau_h + tau_l - slope_k * tau_h * tau_l / P_k;

            // eq. (3)
            A_a = (tau_l - tau_z_a) / (tau_l - tau_h);
            B_a = (tau_z_a - tau_h) / (tau_l - tau_h);
            A_k = (tau_l - tau_z_k) / (tau_l - tau_h);
            B_k = (tau_z_k - tau_h) / (tau_l - tau_h);

            evaluate(t);
        end
    endtask

    task update_phase;
        begin
            if (reset) phase = 4;
            else if (waiting) phase = 5;
            else if (quench) phase = avalanche ? 2 : 3;
            else if (avalanche || t_quench < NEVER) phase = 1;
            else phase = 0;
        end
    endtask

    // Power-on: the logic comes up in hold-off with the latch clear and the
    // blanking flag set, and reaches idle after one hold-off and reset.
    task power_on_idle;
        begin
            quench = 1;
            timing = 1;
            progress = 0.0;
            reset = 0;
            saturated = 0;
            switched = 0;
            blank = 1;
            latch = 0;
            waiting = 0;
            out = 0;
            lifted = 1;
            shifted = 0;
            detected = 0;
            t_quench = NEVER;
            t_switch_on = NEVER;
            t_switch_off = NEVER;
            t_release = NEVER;
            t_clear = NEVER;
        end
    endtask

    // Avalanche start and end
    // A second avalanche before the quench lift belongs to the detection
    // already under way, so its charge adds to that detection's.
    task avalanche_starts(input real t);
        begin
            avalanche = 1;
            if (!latch && t_quench == NEVER) begin
                charge = 0.0;
                t_photon = t;
                lifted = 0;
            end
            begin_phase(t);
        end
    endtask

    task avalanche_ends(input real t);
        begin
            avalanche = 0;
            begin_phase(t);
        end
    endtask

    // Scheduled events. The level shifter fires T_LS ahead of DONE (T_LS is
    // negative), so its time is predicted from the timer's progress.
    task next_event(output real t_next, output integer which);
        real t_ramp_end;
        begin
            t_next = NEVER;
            which = 0;
            t_ramp_end = timing ? t_now + (1.0 - progress) * t_ho(ho) : NEVER;
            if (t_quench < t_next) begin t_next = t_quench; which = 1; end
            if (timing && !shifted && T_LS < 0.0 && t_ramp_end + T_LS < t_next) begin
                t_next = t_ramp_end + T_LS;
                which = 2;
            end
            if (t_switch_on < t_next) begin t_next = t_switch_on; which = 2; end
            if (t_ramp_end < t_next) begin t_next = t_ramp_end; which = 3; end
            if (t_switch_off < t_next) begin t_next = t_switch_off; which = 4; end
            if (t_release < t_next) begin t_next = t_release; which = 5; end
            if (t_clear < t_next) begin t_next = t_clear; which = 6; end

            // a code change late in the ramp can put the switch's time in the past
            if (t_next < t_now) t_next = t_now;
        end
    endtask

    task fire(input integer which, input real t);
        begin
            case (which)
                // quench lift, latch set
                1: begin
                    t_quench = NEVER;
                    latch = 1;
                    out = 1;
                    quench = 1;
                    timing = 1;
                    progress = 0.0;
                    detections = detections + 1;
                    detected = 1;
                    begin_phase(t);
                end
                // switch on, from the level shifter
                2: begin
                    shifted = 1;
                    t_switch_on = NEVER;
                    t_switch_off = t + W_MONO;
                    if (vk - vkl > V_LOGIC) switched = 1;
                    begin_phase(t);
                end
                // DONE: latch cleared, quench off, reset on, blanking set
                3: begin
                    timing = 0;
                    latch = 0;
                    out = 0;
                    quench = 0;
                    reset = 1;
                    saturated = 1;
                    blank = 1;
                    t_release = t + T_RS;
                    if (!shifted) t_switch_on = t + T_LS;
                    begin_phase(t);
                end
                // switch release
                4: begin
                    t_switch_off = NEVER;
                    switched = 0;
                    begin_phase(t);
                    rearm(t);
                end
                // reset release
                5: begin
                    t_release = NEVER;
                    reset = 0;
                    saturated = 0;
                    waiting = 1;
                    t_clear = t + T_CLR;
                    begin_phase(t);
                end
                // blanking clear; an anode already above the threshold sets the latch
                6: begin
                    t_clear = NEVER;
                    blank = 0;
                    if (anode >= V_TH) t_quench = t + T_LOOP;
                    rearm(t);
                end
            endcase
        end
    endtask

    task rearm(input real t);
        begin
            if (waiting && !blank && t_switch_on == NEVER && t_switch_off == NEVER && t_quench == NEVER) begin
                waiting = 0;
                shifted = 0;
                if (detected) dead_time = t - t_photon;
                detected = 0;
            end
        end
    endtask

    // Advance from t_now to t_end, stopping at every event and crossing
    task advance(input real t_end);
        real t_next, t_stop, t_cross, v_a_before, i_before, fraction;
        integer which, events;
        begin
            events = 0;
            while (t_now < t_end) begin
                // Events that never move time on would hang the simulator, so
                // the run stops without its figures instead.
                events = events + 1;
                if (events > 1000) begin
                    $display("balqua_pixel: event loop stuck at %.6f ns", t_now * 1e9);
                    $finish;
                end

                next_event(t_next, which);
                t_stop = (t_next < t_end) ? t_next : t_end;
                v_a_before = anode;
                i_before = i_sp;
                evaluate(t_stop);

                // SPAD current below I_TH: the avalanche ends in any phase
                if (avalanche && i_sp < I_TH) begin
                    fraction = (i_before > I_TH && i_before != i_sp) ? (i_before - I_TH) / (i_before - i_sp) : 0.0;
                    t_cross = t_now + fraction * (t_stop - t_now);
                    evaluate(t_cross);
                    charge = charge + (i_before + i_sp) / 2.0 * (t_cross - t_now);
                    if (timing) progress = progress + (t_cross - t_now) / t_ho(ho);
                    t_now = t_cross;
                    avalanche_ends(t_now);
                end else begin
                    if (avalanche) charge = charge + (i_before + i_sp) / 2.0 * (t_stop - t_now);

                    // sense threshold crossed on the way up, unless blanked or already set
                    if (v_a_before < V_TH && anode >= V_TH && !blank && !latch && t_quench == NEVER) begin
                        t_cross = t_now + (V_TH - v_a_before) / (anode - v_a_before) * (t_stop - t_now);
                        t_quench = t_cross + T_LOOP;
                    end

                    // quench delay, photon to the anode at 90% of VQ
                    if (!lifted && v_a_before < 0.9 * vq && anode >= 0.9 * vq) begin
                        lifted = 1;
                        t_cross = t_now + (0.9 * vq - v_a_before) / (anode - v_a_before) * (t_stop - t_now);
                        quench_delay = t_cross - t_photon;
                    end

                    if (timing) progress = progress + (t_stop - t_now) / t_ho(ho);

                    // reset nMOS from saturation into its linear region at I_RS R_RS
                    if (reset && saturated && anode <= I_RS * R_RS) begin
                        t_cross = t_now + (v_a_before - I_RS * R_RS) / (v_a_before - anode) * (t_stop - t_now);
                        saturated = 0;
                        begin_phase(t_cross);
                        evaluate(t_stop);
                    end

                    t_now = t_stop;
                    if (t_stop == t_next) fire(which, t_now);
                end
                if (waiting) rearm(t_now);
            end
            update_phase;
        end
    endtask

    // Power-on state
    initial begin
        charge = 0.0;
        quench_delay = 0.0;
        dead_time = 0.0;
        detections = 0;
        avalanche = 0;
        t_now = 0.0;
        t_photon = 0.0;
        t_quench = NEVER;
        t_switch_on = NEVER;
        t_switch_off = NEVER;
        t_release = NEVER;
        t_clear = NEVER;
        progress = 0.0;
        tau_h = 1e-12;
        tau_l = 2e-12;
        t0 = 0.0;
        v_a0 = 0.0;
        v_k0 = 0.0;
        P_a = 0.0;
        P_k = 0.0;
        A_a = 1.0;
        B_a = 0.0;
        A_k = 1.0;
        B_k = 0.0;
        anode = 0.0;
        cathode = 0.0;
        i_sp = 0.0;
    end

    // Time loop
    always begin
        #(STEP * 1e12);
        // Logic held idle below V_LOGIC; a model started with the rails
        // already up begins idle too.
        if (vdd < V_LOGIC || (latch !== 1'b0 && latch !== 1'b1)) begin
            power_on_idle;
            begin_phase(t_now);
        end
        if (vq != vq_used || vk != vk_used) begin_phase(t_now);
        advance($realtime * 1e-12);
    end

    // Photon: an avalanche needs the junction above breakdown at that instant
    always @(posedge photon) begin
        if (photon === 1'b1 && !avalanche) begin
            advance($realtime * 1e-12);
            if (cathode - anode > V_BD) avalanche_starts(t_now);
            update_phase;
        end
    end

endmodule
