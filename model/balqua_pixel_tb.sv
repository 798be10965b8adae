// Self-checking testbench and power-on test of the pixel model
`timescale 1ps / 1fs

module balqua_pixel_tb;

    real vdd, vq, vk, vkl;
    reg [2:0] ho;
    reg photon, photon_fast, photon_faint;
    real anode, cathode, anode_fast, cathode_fast, anode_faint, cathode_faint;
    wire out, out_fast, out_faint;

    balqua_pixel dut (
        .vdd(vdd), .vq(vq), .vk(vk), .vkl(vkl), .ho(ho), .photon(photon),
        .anode(anode), .cathode(cathode), .out(out)
    );

    // A short loop delay, so the avalanche outlives the quench lift
    balqua_pixel #(.T_LOOP(0.1e-9)) fast (
        .vdd(vdd), .vq(vq), .vk(vk), .vkl(vkl), .ho(ho), .photon(photon_fast),
        .anode(anode_fast), .cathode(cathode_fast), .out(out_fast)
    );

    // 0.5 V of overvoltage and a low sense threshold: the avalanche quenches
    // passively below the threshold, and only the I_TH event stops it there
    balqua_pixel #(.V_BD(9.5), .V_TH(0.45)) faint (
        .vdd(vdd), .vq(vq), .vk(vk), .vkl(vkl), .ho(ho), .photon(photon_faint),
        .anode(anode_faint), .cathode(cathode_faint), .out(out_faint)
    );

    integer failures = 0;
    integer unknowns = 0;
    reg rails_up = 0;

    // OUT pulses of each pixel
    real rises[0:7], falls[0:7];
    integer pulses = 0, falls_seen = 0, pulses_fast = 0, pulses_faint = 0;
    always @(posedge out) begin
        if (pulses < 8) rises[pulses] = $realtime * 1e-12;
        pulses = pulses + 1;
    end
    always @(negedge out) begin
        if (falls_seen < 8) falls[falls_seen] = $realtime * 1e-12;
        falls_seen = falls_seen + 1;
    end
    always @(posedge out_fast) pulses_fast = pulses_fast + 1;
    always @(posedge out_faint) pulses_faint = pulses_faint + 1;

    // Unknowns after the rails are up
    task count_unknowns;
        begin
            if (out !== 1'b0 && out !== 1'b1) unknowns = unknowns + 1;
            if (out_fast !== 1'b0 && out_fast !== 1'b1) unknowns = unknowns + 1;
            if (out_faint !== 1'b0 && out_faint !== 1'b1) unknowns = unknowns + 1;
            if (anode != anode || cathode != cathode) unknowns = unknowns + 1;
            if (anode_fast != anode_fast || cathode_fast != cathode_fast) unknowns = unknowns + 1;
            if (anode_faint != anode_faint || cathode_faint != cathode_faint) unknowns = unknowns + 1;
        end
    endtask
    always #50 if (rails_up) count_unknowns;
    always @(out or out_fast or out_faint) if (rails_up) count_unknowns;

    // Checks
    task check_range(input [8*48-1:0] name, input real measured, input real low, input real high, input real scale,
                     input [8*8-1:0] unit);
        begin
            if (measured >= low && measured <= high)
                $display("%0s: PASS measured %.4f %0s, expected %.4f to %.4f", name, measured * scale, unit,
                         low * scale, high * scale);
            else begin
                $display("%0s: FAIL measured %.4f %0s, expected %.4f to %.4f", name, measured * scale, unit,
                         low * scale, high * scale);
                failures = failures + 1;
            end
        end
    endtask

    task check_count(input [8*48-1:0] name, input integer measured, input integer expected);
        begin
            if (measured == expected)
                $display("%0s: PASS measured %0d, expected %0d", name, measured, expected);
            else begin
                $display("%0s: FAIL measured %0d, expected %0d", name, measured, expected);
                failures = failures + 1;
            end
        end
    endtask

    function real t_ho(input integer code);
        case (code)
            0: t_ho = dut.T_HO0;
            1: t_ho = dut.T_HO1;
            2: t_ho = dut.T_HO2;
            3: t_ho = dut.T_HO3;
            4: t_ho = dut.T_HO4;
            5: t_ho = dut.T_HO5;
            6: t_ho = dut.T_HO6;
            default: t_ho = dut.T_HO7;
        endcase
    endfunction

    function real now;
        now = $realtime * 1e-12;
    endfunction

    task wait_ns(input real ns);
        #(ns * 1e3);
    endtask

    task shoot;
        begin
            photon = 1;
            #100 photon = 0;
        end
    endtask

    // Polled waits with a limit, so a broken model cannot hang the run
    task wait_armed(input real limit_ns);
        integer polls;
        begin
            polls = 0;
            while (!(dut.phase == 0 && fast.phase == 0 && faint.phase == 0 && out === 1'b0) && polls < limit_ns * 10) begin
                #100;
                polls = polls + 1;
            end
        end
    endtask

    task wait_out(input value, input real limit_ns);
        integer polls;
        begin
            polls = 0;
            while (out !== value && polls < limit_ns * 200) begin
                #5;
                polls = polls + 1;
            end
        end
    endtask

    task wait_fast_phase(input integer value, input real limit_ns);
        integer polls;
        begin
            polls = 0;
            while (fast.phase != value && polls < limit_ns * 200) begin
                #5;
                polls = polls + 1;
            end
        end
    endtask

    // Armed, then a clean record
    task start_case;
        begin
            wait_armed(100.0);
            wait_ns(2.0);
            pulses = 0;
            falls_seen = 0;
            pulses_fast = 0;
            pulses_faint = 0;
        end
    endtask

    // Back to armed, with time for a late pulse to show
    task settle;
        begin
            wait_ns(1.0);
            wait_armed(40.0);
            wait_ns(3.0);
        end
    endtask

    // The first pulse's delay and width against the loop delay and the hold-off
    task check_first_pulse(input [8*48-1:0] name, input real t_photon, input integer code);
        real delay;
        begin
            delay = rises[0] - t_photon;
            check_range({name, " delay"}, delay, dut.T_LOOP, dut.T_LOOP + 0.5e-9, 1e9, "ns");
            check_range({name, " hold-off"}, falls[0] - rises[0], 0.99 * t_ho(code), 1.01 * t_ho(code), 1e9, "ns");
        end
    endtask

    // A second photon at a point of the cycle, and the pulses it must give
    task second_photon(input [8*48-1:0] name, input real t_second, input integer expected);
        begin
            check_count({name, " pulses"}, pulses, expected);
            if (expected == 2 && pulses >= 2)
                check_range({name, " second delay"}, rises[1] - t_second, dut.T_LOOP, 8e-9, 1e9, "ns");
        end
    endtask

    real t_photon, t_second, t_reset, junction, expected_holdoff;
    integer code, expected, k;
    real reset_points[0:5];

    initial begin
        // Power-on: rails from 0 V, code and photon unknown
        vdd = 0.0;
        vq = 0.0;
        vk = 0.0;
        vkl = 0.0;
        ho = 3'bx;
        photon = 1'bx;
        photon_fast = 1'bx;
        photon_faint = 1'bx;
        wait_ns(1.0);
        for (k = 1; k <= 30; k = k + 1) begin
            vdd = 5.0 * k / 30.0;
            vq = 4.0 * k / 30.0;
            wait_ns(0.1);
        end
        for (k = 1; k <= 60; k = k + 1) begin
            vk = 10.0 * k / 60.0;
            vkl = 5.0 * k / 60.0;
            wait_ns(0.1);
        end
        ho = 3;
        photon = 0;
        photon_fast = 0;
        photon_faint = 0;
        rails_up = 1;
        count_unknowns;
        wait_armed(60.0);
        check_count("power-on armed", dut.phase, 0);

        // Armed
        start_case;
        t_photon = now();
        shoot;
        settle;
        check_count("armed pulses", pulses, 1);
        check_first_pulse("armed", t_photon, 3);
        $display("armed detection at code 3: charge %.1f fC, quench delay %.3f ns, dead time %.3f ns",
                 dut.charge * 1e15, dut.quench_delay * 1e9, dut.dead_time * 1e9);

        // Passive quench, before the quench lift
        start_case;
        t_photon = now();
        shoot;
        wait_ns(0.1);
        shoot;
        settle;
        check_count("passive quench pulses", pulses, 1);
        check_first_pulse("passive quench", t_photon, 3);

        // Active quench, just after the lift
        start_case;
        t_photon = now();
        shoot;
        wait_out(1'b1, 5.0);
        wait_ns(0.05);
        check_range("active quench anode below 90% of VQ", anode, 0.0, 0.9 * vq, 1.0, "V");
        shoot;
        settle;
        check_count("active quench pulses", pulses, 1);
        check_first_pulse("active quench", t_photon, 3);

        // Hold-off
        start_case;
        t_photon = now();
        shoot;
        wait_out(1'b1, 5.0);
        wait_ns(3.0);
        check_count("hold-off phase", dut.phase, 3);
        shoot;
        settle;
        check_count("hold-off pulses", pulses, 1);
        check_first_pulse("hold-off", t_photon, 3);

        // Reset and the blanking after it, timed from the reset gate's rise
        // (OUT falls with it). A photon avalanches only with the junction back
        // above breakdown, and then it is counted once blanking clears.
        reset_points[0] = 0.02e-9;
        reset_points[1] = 0.05e-9;
        reset_points[2] = 0.3e-9;
        reset_points[3] = 0.6e-9;
        reset_points[4] = 0.9 * dut.T_RS;
        reset_points[5] = dut.T_RS + 0.2e-9;
        for (k = 0; k < 6; k = k + 1) begin
            start_case;
            t_photon = now();
            shoot;
            wait_out(1'b1, 5.0);
            wait_out(1'b0, 15.0);
            t_reset = now();
            wait_ns(reset_points[k] * 1e9);
            junction = cathode - anode;
            expected = junction > dut.V_BD ? 2 : 1;
            t_second = now();
            shoot;
            settle;
            $display("reset photon %0d, %.2f ns after the reset gate's rise: junction %.3f V", k, reset_points[k] * 1e9,
                     junction);
            second_photon({"reset photon ", 8'd48 + k[7:0]}, t_second, expected);
            check_first_pulse({"reset photon ", 8'd48 + k[7:0]}, t_photon, 3);
            if (pulses >= 2)
                check_range({"reset photon ", 8'd48 + k[7:0], " after blanking"}, rises[1] - t_reset,
                            dut.T_RS + dut.T_CLR, dut.T_RS + dut.T_CLR + dut.T_LOOP + 1e-9, 1e9, "ns");
        end

        // Just after re-arm
        start_case;
        t_photon = now();
        shoot;
        wait_out(1'b1, 5.0);
            wait_out(1'b0, 15.0);
        wait_armed(15.0);
        check_range("dead time", dut.dead_time, dut.T_LOOP + t_ho(3) + dut.T_RS,
                    dut.T_LOOP + t_ho(3) + 5e-9, 1e9, "ns");
        wait_ns(0.1);
        t_second = now();
        shoot;
        settle;
        second_photon("after re-arm", t_second, 2);

        // Every code
        for (code = 0; code < 8; code = code + 1) begin
            ho = code;
            start_case;
            t_photon = now();
            shoot;
            settle;
            check_count({"code ", 8'd48 + code[7:0], " pulses"}, pulses, 1);
            check_first_pulse({"code ", 8'd48 + code[7:0]}, t_photon, code);
        end

        // Code changed from 3 to 7 halfway through the hold-off
        ho = 3;
        start_case;
        t_photon = now();
        shoot;
        wait_out(1'b1, 5.0);
        wait_ns(t_ho(3) / 2.0 * 1e9);
        ho = 7;
        settle;
        expected_holdoff = (t_ho(3) + t_ho(7)) / 2.0;
        check_count("code change pulses", pulses, 1);
        check_range("code change hold-off", falls[0] - rises[0], 0.99 * expected_holdoff, 1.01 * expected_holdoff,
                    1e9, "ns");
        check_range("code change between codes 3 and 7", falls[0] - rises[0], t_ho(3), t_ho(7), 1e9, "ns");

        // Code changed from 7 to 0 with a tenth of the ramp left, which puts
        // the switch's time ahead of DONE in the past
        ho = 7;
        start_case;
        shoot;
        wait_out(1'b1, 5.0);
        wait_ns(0.9 * t_ho(7) * 1e9);
        ho = 0;
        settle;
        expected_holdoff = 0.9 * t_ho(7) + 0.1 * t_ho(0);
        check_count("late code change pulses", pulses, 1);
        check_range("late code change hold-off", falls[0] - rises[0], 0.99 * expected_holdoff, 1.01 * expected_holdoff,
                    1e9, "ns");
        ho = 3;

        // Avalanche that outlives the quench lift
        start_case;
        photon_fast = 1;
        #100 photon_fast = 0;
        wait_fast_phase(2, 5.0);
        check_count("avalanche after the lift, active quench seen", fast.avalanche, 1);
        photon_fast = 1;
        #20 photon_fast = 0;
        wait_fast_phase(3, 5.0);
        check_count("avalanche after the lift, ended in hold-off", fast.avalanche, 0);
        settle;
        check_count("avalanche after the lift, pulses", pulses_fast, 1);

        // Avalanche that ends before the sense threshold
        start_case;
        photon_faint = 1;
        #100 photon_faint = 0;
        wait_ns(3.0);
        check_count("passive quench below threshold, armed again", faint.phase, 0);
        settle;
        check_count("passive quench below threshold, pulses", pulses_faint, 0);

        report;
    end

    task report;
        begin
            $display("failures = %0d", failures);
            $display("unknowns = %0d", unknowns);
            $finish;
        end
    endtask

    // Watchdog
    initial begin
        wait_ns(2000.0);
        $display("watchdog: FAIL the checks did not finish by 2 us");
        failures = failures + 1;
        report;
    end

endmodule
