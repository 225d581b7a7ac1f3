`timescale 1ns / 1ps

module pileup_tb;

  localparam int  CHANNELS   = 8;
  localparam int  WINDOW     = 70;
  localparam int  LATE       = 8;       // cycles allowed after the window or the falling edge
  localparam real PERIOD     = 100.0;   // ns, 10 MHz
  localparam real FIRST_EDGE = 50.0;    // ns, first rising clock edge
  localparam int  MAX_EVENTS = 1024;    // per channel
  localparam int  MAX_PEAKS  = 3;
  localparam int  MAX_OUTS   = 2 * MAX_EVENTS;
  localparam real US         = 1000.0;

  logic                clk = 1'b0;
  logic                rst_n = 1'b0;
  logic [CHANNELS-1:0] hit = '0;
  logic [CHANNELS-1:0] peak = '0;
  logic [CHANNELS-1:0] accept, pileup;

  pileup #(.CHANNELS(CHANNELS), .WINDOW(WINDOW)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // STIMULUS PLAN
  real    rise_time [0:CHANNELS*MAX_EVENTS-1];
  real    fall_time [0:CHANNELS*MAX_EVENTS-1];
  int     peak_count [0:CHANNELS*MAX_EVENTS-1];
  real    peak_rise_time [0:CHANNELS*MAX_EVENTS*MAX_PEAKS-1];
  real    peak_fall_time [0:CHANNELS*MAX_EVENTS*MAX_PEAKS-1];
  int     event_count [0:CHANNELS-1];
  real    busy_until [0:CHANNELS-1];
  int     plan_errors = 0;
  logic   plan_ready = 1'b0;
  real    plan_end = 0.0;

  // Edges that land within 1 ns of a clock edge are moved off it, so the model's
  // sampling cycle is never a race.
  function automatic real off_edge(input real t);
    real phase;
    phase = (t - FIRST_EDGE) - PERIOD * $floor((t - FIRST_EDGE) / PERIOD);
    if (phase < 1.0) return t + 1.5;
    if (phase > PERIOD - 1.0) return t - 1.5;
    return t;
  endfunction

  function automatic int sampled_cycle(input real t);
    return $rtoi($floor((t - FIRST_EDGE) / PERIOD)) + 1;
  endfunction

  function automatic real max_real(input real a, input real b);
    return a > b ? a : b;
  endfunction

  task automatic add_event(input int c, input real t_rise, input real t_fall, input int peaks,
                           input real p0, input real p1, input real p2, input real width);
    int  index;
    real starts [0:MAX_PEAKS-1];
    real finish;
    starts[0] = p0;
    starts[1] = p1;
    starts[2] = p2;
    index = c * MAX_EVENTS + event_count[c];
    if (event_count[c] >= MAX_EVENTS || peaks > MAX_PEAKS || t_rise < busy_until[c]
        || t_fall < t_rise + 150.0) begin
      $display("plan error: channel %0d event %0d at %0.1f ns", c, event_count[c], t_rise);
      plan_errors++;
    end else begin
      rise_time[index] = off_edge(t_rise);
      fall_time[index] = off_edge(t_fall);
      peak_count[index] = peaks;
      finish = fall_time[index];
      for (int p = 0; p < peaks; p++) begin
        peak_rise_time[index*MAX_PEAKS+p] = off_edge(starts[p]);
        peak_fall_time[index*MAX_PEAKS+p] = off_edge(starts[p] + width);
        finish = max_real(finish, peak_fall_time[index*MAX_PEAKS+p]);
        if (starts[p] <= t_rise || starts[p] >= t_fall || width < 150.0
            || (p > 0 && starts[p] < starts[p-1] + width + 300.0)) begin
          $display("plan error: channel %0d peak %0d at %0.1f ns", c, p, starts[p]);
          plan_errors++;
        end
      end
      busy_until[c] = finish + 300.0;
      plan_end = max_real(plan_end, finish);
      event_count[c]++;
    end
  endtask

  // Peaks spread evenly over the time over threshold
  task automatic add_pulse(input int c, input real t_rise, input real duration, input int peaks);
    real slot, width;
    slot  = duration / peaks;
    width = slot * 0.4 < 250.0 ? slot * 0.4 : 250.0;
    if (width < 160.0) width = 160.0;
    add_event(c, t_rise, t_rise + duration, peaks,
              t_rise + 0.3 * slot, t_rise + 1.3 * slot, t_rise + 2.3 * slot, width);
  endtask

  // DIRECTED SEQUENCES
  task automatic plan_directed(input real start);
    real t;
    real gaps [0:8];

    // isolated events, one with a time over threshold longer than the window
    t = start;
    add_pulse(0, t, 1.0 * US, 1);
    add_pulse(0, t + 20.0 * US, 0.5 * US, 1);
    add_pulse(0, t + 40.0 * US, 9.0 * US, 1);
    add_pulse(0, t + 60.0 * US, 2.0 * US, 1);
    add_event(0, t + 80.0 * US, t + 80.0 * US + 300.0, 1, t + 80.0 * US + 60.0, 0, 0, 160.0);

    // pairs 3 us and 5 us apart
    t = start;
    for (int k = 0; k < 3; k++) begin
      add_pulse(1, t, 1.2 * US, 1);
      add_pulse(1, t + 3.0 * US, 1.2 * US, 1);
      add_pulse(1, t + 20.0 * US, 1.2 * US, 1);
      add_pulse(1, t + 25.0 * US, 1.2 * US, 1);
      t = t + 40.0 * US + 13.7 * k;
    end

    // pairs either side of the window, at the same and at other clock phases
    gaps[0] = 6.9 * US;
    gaps[1] = 7.0 * US;
    gaps[2] = 7.1 * US;
    gaps[3] = 8.0 * US;
    gaps[4] = 7.0 * US + 30.0;
    gaps[5] = 7.0 * US - 30.0;
    gaps[6] = 7.1 * US - 60.0;
    gaps[7] = 6.9 * US + 60.0;
    gaps[8] = 7.0 * US + 95.0;
    t = start;
    for (int k = 0; k < 9; k++) begin
      add_pulse(2, t, 1.0 * US, 1);
      add_pulse(2, t + gaps[k], 1.0 * US, 1);
      t = t + 20.0 * US + 11.3;
    end

    // several peaks in one time over threshold, and peaks close to the edges of hit
    t = start;
    add_pulse(3, t, 2.0 * US, 2);
    add_pulse(3, t + 20.0 * US, 3.0 * US, 3);
    add_event(3, t + 40.0 * US, t + 41.0 * US, 1, t + 40.0 * US + 20.0, 0, 0, 200.0);
    add_event(3, t + 60.0 * US, t + 61.0 * US, 1, t + 61.0 * US - 30.0, 0, 0, 200.0);
    add_event(3, t + 80.0 * US, t + 81.5 * US, 2, t + 80.0 * US + 20.0, t + 81.5 * US - 30.0, 0, 200.0);
    add_event(3, t + 100.0 * US, t + 101.0 * US, 2, t + 100.0 * US + 10.0, t + 100.0 * US + 520.0, 0, 160.0);
    add_pulse(3, t + 120.0 * US, 1.0 * US, 1);

    // simultaneous events on neighbours, one of them in a pair
    t = start;
    for (int k = 0; k < 4; k++) begin
      add_pulse(4, t, 1.0 * US, 1);
      add_pulse(5, t, 1.0 * US, 1);
      add_pulse(4, t + 4.0 * US, 1.0 * US, 1);
      add_pulse(5, t + 15.0 * US, 1.0 * US, k == 2 ? 2 : 1);
      t = t + 30.0 * US + 37.1;
    end

    // train at 50 kHz
    t = start;
    for (int k = 0; k < 40; k++) add_pulse(6, t + 20.0 * US * k, 1.5 * US, 1);

    // bursts of three and chains
    t = start;
    add_pulse(7, t, 1.0 * US, 1);
    add_pulse(7, t + 2.5 * US, 1.0 * US, 1);
    add_pulse(7, t + 5.0 * US, 1.0 * US, 1);
    t = t + 30.0 * US;
    add_pulse(7, t, 1.0 * US, 1);
    add_pulse(7, t + 6.0 * US, 1.0 * US, 1);
    add_pulse(7, t + 12.0 * US, 1.0 * US, 1);
    t = t + 40.0 * US;
    add_pulse(7, t, 1.0 * US, 1);
    add_pulse(7, t + 7.1 * US, 1.0 * US, 1);
    add_pulse(7, t + 14.2 * US, 1.0 * US, 1);
    t = t + 40.0 * US;
    add_pulse(7, t, 1.0 * US, 1);
    add_pulse(7, t + 6.5 * US, 1.0 * US, 1);
    add_pulse(7, t + 13.5 * US, 1.0 * US, 1);
    add_pulse(7, t + 21.6 * US, 1.0 * US, 1);
    t = t + 50.0 * US;
    add_pulse(7, t, 0.5 * US, 1);
    add_pulse(7, t + 1.0 * US, 0.5 * US, 1);
    add_pulse(7, t + 2.0 * US, 0.5 * US, 1);
  endtask

  // RANDOM SEQUENCES
  int random_state;

  function automatic real uniform();
    return ($random(random_state) & 32'h7fffffff) / 2147483648.0;
  endfunction

  task automatic plan_random(input int c, input int seed, input real start, input int events);
    real t, duration, draw;
    int  peaks;
    random_state = seed;
    t = start;
    for (int k = 0; k < events; k++) begin
      draw = uniform();
      if (draw < 0.25) t = t + 6.5 * US + 1.0 * US * uniform();
      else if (draw < 0.35) t = t + 0.8 * US + 5.7 * US * uniform();
      else t = t + 7.5 * US - 15.0 * US * $ln(1.0 - uniform());
      draw = uniform();
      peaks = draw < 0.85 ? 1 : draw < 0.97 ? 2 : 3;
      duration = 0.5 * US * peaks + 2.5 * US * uniform();
      if (t < busy_until[c]) t = busy_until[c] + 200.0 * uniform();
      add_pulse(c, t, duration, peaks);
    end
  endtask

  // DRIVERS
  for (genvar c = 0; c < CHANNELS; c++) begin : driver
    initial begin
      wait (plan_ready);
      for (int i = 0; i < event_count[c]; i++) begin
        #(rise_time[c*MAX_EVENTS+i] - $realtime) hit[c] = 1'b1;
        #(fall_time[c*MAX_EVENTS+i] - $realtime) hit[c] = 1'b0;
      end
    end

    initial begin
      wait (plan_ready);
      for (int i = 0; i < event_count[c]; i++)
        for (int p = 0; p < peak_count[c*MAX_EVENTS+i]; p++) begin
          #(peak_rise_time[(c*MAX_EVENTS+i)*MAX_PEAKS+p] - $realtime) peak[c] = 1'b1;
          #(peak_fall_time[(c*MAX_EVENTS+i)*MAX_PEAKS+p] - $realtime) peak[c] = 1'b0;
        end
    end
  end

  // OUTPUT MONITOR
  int cycle = -1;
  int out_cycle [0:CHANNELS*MAX_OUTS-1];
  int out_kind [0:CHANNELS*MAX_OUTS-1];   // 0 accept, 1 pile-up
  int out_count [0:CHANNELS-1];
  int unknown_outputs = 0;
  int overflow = 0;

  always @(posedge clk) cycle <= cycle + 1;

  always @(negedge clk)
    if (rst_n === 1'b1)
      for (int c = 0; c < CHANNELS; c++) begin
        if ($isunknown(accept[c]) || $isunknown(pileup[c])) unknown_outputs++;
        for (int kind = 0; kind < 2; kind++)
          if ((kind == 0 ? accept[c] : pileup[c]) === 1'b1) begin
            if (out_count[c] < MAX_OUTS) begin
              out_cycle[c*MAX_OUTS+out_count[c]] = cycle;
              out_kind[c*MAX_OUTS+out_count[c]] = kind;
            end else begin
              overflow++;
            end
            out_count[c]++;
          end
      end

  // REFERENCE MODEL AND CHECK
  int failures = 0;
  int events_total = 0;
  int piled_total = 0;

  // Outputs are matched to events in order. An output past an event's deadline leaves
  // that event missing, and one before its leading edge is extra, so a single lost pulse
  // does not shift every later comparison.
  task automatic check_channel(input int c);
    int lead [0:MAX_EVENTS-1];
    int fall, deadline, expected, next, index, at, kind;
    next = 0;
    for (int i = 0; i < event_count[c]; i++) lead[i] = sampled_cycle(rise_time[c*MAX_EVENTS+i]);
    for (int i = 0; i < event_count[c]; i++) begin
      index = c * MAX_EVENTS + i;
      expected = peak_count[index] > 1
                 || (i > 0 && lead[i] - lead[i-1] <= WINDOW)
                 || (i + 1 < event_count[c] && lead[i+1] - lead[i] <= WINDOW);
      piled_total += expected;
      fall = sampled_cycle(fall_time[index]);

      // the synchronised edge is one cycle after the first sampling edge
      deadline = lead[i] + 1 + WINDOW + LATE;
      if (fall + 1 + LATE > deadline) deadline = fall + 1 + LATE;

      while (next < out_count[c] && next < MAX_OUTS && out_cycle[c*MAX_OUTS+next] < lead[i]) begin
        report(c, i, "extra output", out_cycle[c*MAX_OUTS+next]);
        next++;
      end
      if (next >= out_count[c] || next >= MAX_OUTS || out_cycle[c*MAX_OUTS+next] > deadline) begin
        report(c, i, expected ? "missing pileup" : "missing accept", deadline);
      end else begin
        at = out_cycle[c*MAX_OUTS+next];
        kind = out_kind[c*MAX_OUTS+next];
        if (kind != expected) report(c, i, expected ? "accept for pileup" : "pileup for accept", at);
        next++;
      end
    end
    for (; next < out_count[c] && next < MAX_OUTS; next++)
      report(c, event_count[c], "extra output", out_cycle[c*MAX_OUTS+next]);
    events_total += event_count[c];
  endtask

  task automatic report(input int c, input int i, input string what, input int at);
    failures++;
    if (failures <= 20) $display("mismatch: channel %0d event %0d %s (cycle %0d)", c, i, what, at);
  endtask

  // RUN
  initial begin
    for (int c = 0; c < CHANNELS; c++) begin
      event_count[c] = 0;
      out_count[c] = 0;
      busy_until[c] = 0.0;
    end

    plan_directed(3.0 * US);
    for (int c = 0; c < CHANNELS; c++) plan_random(c, 20261 + 7919 * c, 1000.0 * US, 250);
    plan_ready = 1'b1;

    #(1020.0) rst_n = 1'b1;
    #(plan_end - $realtime + (WINDOW + 4 * LATE) * PERIOD);

    for (int c = 0; c < CHANNELS; c++) check_channel(c);
    failures += unknown_outputs + overflow + plan_errors + (events_total == 0);
    $display("events = %0d", events_total);
    $display("piled = %0d", piled_total);
    $display("unknown = %0d", unknown_outputs);
    $display("plan_errors = %0d", plan_errors);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
