// Poisson photon record around the pixel model.
//
// The bench times one lone detection, then replays a list of photon arrival
// times (ns from the start of the train, one a line) and counts the OUT rising
// edges. Each detection is put down to the last photon that came while the
// pixel was armed, in reset or waiting for the switch release (the only phases
// in which a photon can start an avalanche), and the phase it met tells a
// normal detection from one in reset. Figures go to the result file as
// "name = value" lines; a bench error writes "error = ..." and exits nonzero.
`timescale 1ns/1fs
module count_rate_tb;
  real vdd, vq, vk, vkl;
  reg [2:0] ho;
  reg photon;
  real anode, cathode;
  wire out;

  balqua_pixel dut (.vdd(vdd), .vq(vq), .vk(vk), .vkl(vkl), .ho(ho), .photon(photon),
                    .anode(anode), .cathode(cathode), .out(out));

`ifdef RECORD_PARAMS
  `include "record_params.svh"
`endif

  localparam real SETTLE = 300.0;
  localparam real PULSE = 0.001;
  localparam real POLL = 1.0;

  // The model steps every 5 ps, so a 2 s record at 1 kcps cannot be simulated
  // as it stands. An idle gap is cut short IDLE ns after re-arm instead: the
  // next photon comes then, and the skipped time still counts in the rates.
  // The anode and cathode at those photons are written to the result file.
  localparam real IDLE = 5.0;

  integer code, arrivals, result, status, photons, merged, edges, unattributed, unread;
  integer normal_count, reset_count, lone_detections, shortened, step;
  real train_start, arrival, last_arrival, target, skipped, rearmed_at, lone_dead_time, lone_charge;
  real normal_sum, reset_sum, reset_max, normal_max, anode_worst, cathode_worst;
  string arrivals_path, result_path;

  integer trigger_phase, pending_phase;
  reg pending;

  task automatic fail(input string message);
    $fdisplay(result, "error = %s", message);
    $display("count_rate_tb: %s", message);
    $fclose(result);
    $fatal(1, "count_rate_tb: %s", message);
  endtask

  // one photon, after noting the phase it meets
  task automatic fire;
    if (dut.phase == 0 || dut.phase == 4 || dut.phase == 5) trigger_phase = dut.phase;
    photon = 1;
    #(PULSE) photon = 0;
  endtask

  task automatic clear_counts;
    edges = 0; unattributed = 0; unread = 0; pending = 0; trigger_phase = -1;
    normal_count = 0; reset_count = 0; normal_sum = 0; reset_sum = 0; reset_max = 0; normal_max = 0;
  endtask

  // classify at OUT
  always @(posedge out) begin
    edges = edges + 1;
    if (pending) unread = unread + 1;
    if (trigger_phase < 0) unattributed = unattributed + 1;
    pending = 1;
    pending_phase = trigger_phase;
    trigger_phase = -1;
  end

  // charge once the hold-off is over, re-arm time
  always @(dut.phase) begin
    rearmed_at = dut.phase == 0 ? $realtime : -1.0;
    if (pending && dut.phase == 4) begin
      pending = 0;
      if (pending_phase == 4 || pending_phase == 5) begin
        reset_count = reset_count + 1;
        reset_sum = reset_sum + dut.charge;
        if (dut.charge > reset_max) reset_max = dut.charge;
      end else begin
        normal_count = normal_count + 1;
        normal_sum = normal_sum + dut.charge;
        if (dut.charge > normal_max) normal_max = dut.charge;
      end
    end
  end

  initial begin
    photon = 0;
    ho = 3'bx;
    vdd = 0; vq = 0; vk = 0; vkl = 0;
    rearmed_at = -1.0;
    photons = 0; merged = 0; shortened = 0; skipped = 0; anode_worst = 0; cathode_worst = 0;
    clear_counts;

    if (!$value$plusargs("result=%s", result_path)) $fatal(1, "count_rate_tb: no +result=PATH");
    result = $fopen(result_path, "w");
    if (result == 0) $fatal(1, "count_rate_tb: cannot write %s", result_path);
    if (!$value$plusargs("arrivals=%s", arrivals_path)) fail("no +arrivals=PATH");
    if (!$value$plusargs("code=%d", code)) fail("no +code=N");
    if (code < 0 || code > 7) fail("code outside 0 to 7");
    arrivals = $fopen(arrivals_path, "r");
    if (arrivals == 0) fail({"cannot read ", arrivals_path});

    // Rails in their order, VDD and VQ over 3 ns, then VK and VKL over 6 ns.
    // The code stays unknown until VK is up, so the power-on hold-off runs
    // at its longest and ends after the ramps.
    #1;
    for (step = 1; step <= 30; step = step + 1) begin
      vdd = 5.0 * step / 30.0;
      vq = 4.0 * step / 30.0;
      #0.1;
    end
    for (step = 1; step <= 60; step = step + 1) begin
      vk = 10.0 * step / 60.0;
      vkl = 5.0 * step / 60.0;
      #0.1;
    end
    ho = code;
    #(SETTLE);
    if (dut.phase != 0 || edges != 0) fail("the model is not armed after power-up");

    // one lone detection
    fire;
    #(SETTLE);
    if (edges != 1 || dut.phase != 0) fail("the lone photon did not give exactly one detection");
    lone_dead_time = dut.dead_time;
    lone_charge = dut.charge;
    lone_detections = dut.detections;
    clear_counts;

    // the train
    train_start = $realtime;
    last_arrival = -1.0;
    while (!$feof(arrivals)) begin
      status = $fscanf(arrivals, "%f\n", arrival);
      if (status != 1) fail("unreadable line in the arrival file");
      if (arrival < last_arrival) fail("arrival times go backwards");
      photons = photons + 1;
      last_arrival = arrival;
      target = train_start + arrival - skipped;
      if (target < $realtime) begin
        // closer than the photon pulse to the one before, lost with it
        merged = merged + 1;
      end else begin
        while ($realtime < target - 1e-6) begin
          if (rearmed_at >= 0 && $realtime >= rearmed_at + IDLE - 1e-6) begin
            shortened = shortened + 1;
            skipped = skipped + target - $realtime;
            target = $realtime;
            if (anode > anode_worst) anode_worst = anode;
            if (vk - cathode > cathode_worst) cathode_worst = vk - cathode;
          end else if (rearmed_at >= 0) begin
            #(rearmed_at + IDLE < target ? rearmed_at + IDLE - $realtime : target - $realtime);
          end else begin
            #(target - $realtime < POLL ? target - $realtime : POLL);
          end
        end
        fire;
      end
    end
    $fclose(arrivals);
    if (photons == 0) fail("the arrival file holds no photon");
    #(SETTLE);
    if (dut.phase != 0) fail("the model is not armed after the train");
    if (pending) fail("a detection never reached the end of its hold-off");

    $fdisplay(result, "code = %0d", code);
    $fdisplay(result, "photons = %0d", photons);
    $fdisplay(result, "merged = %0d", merged);
    $fdisplay(result, "shortened = %0d", shortened);
    $fdisplay(result, "span_s = %.9e", last_arrival * 1e-9);
    $fdisplay(result, "simulated_s = %.9e", (last_arrival - skipped) * 1e-9);
    $fdisplay(result, "shortened_anode_v = %.6e", anode_worst);
    $fdisplay(result, "shortened_cathode_v = %.6e", cathode_worst);
    $fdisplay(result, "detections = %0d", edges);
    $fdisplay(result, "model_detections = %0d", dut.detections - lone_detections);
    $fdisplay(result, "unattributed = %0d", unattributed);
    $fdisplay(result, "unread = %0d", unread);
    $fdisplay(result, "dead_time_s = %.9e", lone_dead_time);
    $fdisplay(result, "lone_charge_c = %.9e", lone_charge);
    $fdisplay(result, "normal_detections = %0d", normal_count);
    $fdisplay(result, "normal_charge_mean_c = %.9e", normal_count ? normal_sum / normal_count : 0.0);
    $fdisplay(result, "normal_charge_max_c = %.9e", normal_max);
    $fdisplay(result, "reset_detections = %0d", reset_count);
    $fdisplay(result, "reset_charge_mean_c = %.9e", reset_count ? reset_sum / reset_count : 0.0);
    $fdisplay(result, "reset_charge_max_c = %.9e", reset_max);
    $fclose(result);
    $finish;
  end
endmodule
