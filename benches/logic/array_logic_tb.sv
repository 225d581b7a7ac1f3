`timescale 1ns / 1ps

module array_logic_tb;

  localparam int  CHANNELS  = 8;
  localparam int  TRIM_BITS = 5;
  localparam int  MODE_BITS = 8;
  localparam int  LENGTH    = MODE_BITS + CHANNELS * TRIM_BITS;
  localparam real PERIOD    = 100.0;   // ns, 10 MHz
  localparam real DRIVE     = 7.0;     // ns, tester delay after the falling edge
  localparam logic [LENGTH-1:0] RESET_WORD = '0;

  logic                          clk = 1'b0;
  logic                          rst_n = 1'b0;
  logic [CHANNELS-1:0]           hit = '0;
  logic [CHANNELS-1:0]           peak = '0;
  logic                          cfg_enable = 1'b0;
  logic                          cfg_data = 1'b0;
  logic [CHANNELS-1:0]           accept, pileup;
  logic [CHANNELS*TRIM_BITS-1:0] trim;
  logic [MODE_BITS-1:0]          mode;
  logic                          cfg_readback;
  logic [CHANNELS-1:0]           lone_accept, lone_pileup;

  array_logic dut (.*);

  // The pile-up logic on its own, which the top must pass through unchanged
  pileup #(.CHANNELS(CHANNELS)) lone (
    .clk    (clk),
    .rst_n  (rst_n),
    .hit    (hit),
    .peak   (peak),
    .accept (lone_accept),
    .pileup (lone_pileup)
  );

  always #(PERIOD / 2) clk = ~clk;

  // WORDS
  // A word is held as {mode, trim 7, ..., trim 0}, the order of the outputs.
  int random_state;

  function automatic logic [TRIM_BITS-1:0] trim_of(input logic [LENGTH-1:0] word, input int c);
    return word[c*TRIM_BITS +: TRIM_BITS];
  endfunction

  function automatic logic [MODE_BITS-1:0] mode_of(input logic [LENGTH-1:0] word);
    return word[LENGTH-1 -: MODE_BITS];
  endfunction

  // Place in the word of the k-th bit sent: mode, then channels 7 down to 0, each MSB first
  function automatic int stream_index(input int k);
    int c, b;
    if (k < MODE_BITS) return CHANNELS * TRIM_BITS + MODE_BITS - 1 - k;
    c = CHANNELS - 1 - (k - MODE_BITS) / TRIM_BITS;
    b = TRIM_BITS - 1 - (k - MODE_BITS) % TRIM_BITS;
    return c * TRIM_BITS + b;
  endfunction

  function automatic int random_int(input int low, input int high);
    return low + ($random(random_state) & 32'h7fffffff) % (high - low + 1);
  endfunction

  function automatic logic [LENGTH-1:0] random_word();
    logic [LENGTH-1:0] word;
    for (int k = 0; k < LENGTH; k++) word[k] = random_int(0, 1);
    return word;
  endfunction

  // CHECKS
  int failures = 0;
  int checks = 0;

  task automatic report(input string what);
    failures++;
    if (failures <= 20) $display("mismatch at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic compare_outputs(input logic [LENGTH-1:0] expected, input string step);
    for (int c = 0; c < CHANNELS; c++)
      if (trim[c*TRIM_BITS +: TRIM_BITS] !== trim_of(expected, c))
        report($sformatf("%s, trim %0d reads %b, expected %b", step, c,
                         trim[c*TRIM_BITS +: TRIM_BITS], trim_of(expected, c)));
    if (mode !== mode_of(expected))
      report($sformatf("%s, mode reads %b, expected %b", step, mode, mode_of(expected)));
    checks++;
  endtask

  // REFERENCE MODEL
  logic [LENGTH-1:0] model_chain;   // last 48 bits sent, oldest on top
  logic [LENGTH-1:0] model_active;
  logic              model_enable_last;
  realtime           load_time = -1.0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      model_chain = RESET_WORD;
      model_active = RESET_WORD;
      model_enable_last = 1'b0;
    end else begin
      if (model_enable_last && !cfg_enable) begin
        model_active = model_chain;
        load_time = $realtime;
      end
      if (cfg_enable) model_chain = {model_chain[LENGTH-2:0], cfg_data};
      model_enable_last = cfg_enable;
    end

  // Inputs change just after the falling edge, so the outputs are compared there.
  always @(negedge clk) begin
    compare_outputs(model_active, "against the model");
    if (cfg_readback !== model_chain[LENGTH-1])
      report($sformatf("cfg_readback reads %b, expected %b", cfg_readback, model_chain[LENGTH-1]));
  end

  // Any change of trim or mode away from a load edge is a glitch for the trim DACs.
  always @(trim, mode)
    if (rst_n === 1'b1 && $realtime != load_time) report("trim or mode moved outside a load edge");

  // TESTER
  logic [LENGTH-1:0] written;         // chain contents as the tester knows them
  logic              written_known;
  int                loads = 0;

  task automatic end_pulse();
    @(negedge clk);
    #(DRIVE) cfg_enable = 1'b0;
    @(posedge clk);
    #(1.0);
  endtask

  // Bits before the word are random, so a pulse longer than 48 cycles keeps the last 48.
  task automatic write_word(input logic [LENGTH-1:0] word, input int leading, input int idle);
    logic [LENGTH-1:0] held, previous;
    held = {mode, trim};
    previous = 'x;
    for (int k = 0; k < leading + LENGTH; k++) begin
      @(negedge clk);
      if ({mode, trim} !== held) report("outputs moved while shifting");
      if (k < LENGTH) previous[stream_index(k)] = cfg_readback;
      #(DRIVE);
      cfg_enable = 1'b1;
      cfg_data = k < leading ? random_int(0, 1) : word[stream_index(k - leading)];
    end
    end_pulse();

    compare_outputs(word, "word written");
    if (written_known && previous !== written)
      report($sformatf("read-back %h, previous word %h", previous, written));
    written = word;
    written_known = 1'b1;
    loads++;
    repeat (idle) @(negedge clk);
  endtask

  task automatic short_pulse(input int length);
    logic [LENGTH-1:0] held;
    held = {mode, trim};
    for (int k = 0; k < length; k++) begin
      @(negedge clk);
      if ({mode, trim} !== held) report("outputs moved while shifting");
      #(DRIVE);
      cfg_enable = 1'b1;
      cfg_data = random_int(0, 1);
    end
    end_pulse();
    written_known = 1'b0;
  endtask

  task automatic reset_while_shifting(input int length, input real phase);
    for (int k = 0; k < length; k++) begin
      @(negedge clk);
      #(DRIVE);
      cfg_enable = 1'b1;
      cfg_data = random_int(0, 1);
    end
    @(negedge clk);
    #(phase) rst_n = 1'b0;
    #(2.3 * PERIOD) cfg_enable = 1'b0;
    @(negedge clk);
    #(23.0) rst_n = 1'b1;

    compare_outputs(RESET_WORD, "after reset");
    written = RESET_WORD;
    written_known = 1'b1;
  endtask

  // Enable toggles at random, so pulses of every length up to a few hundred cycles occur.
  task automatic random_traffic(input int cycles);
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      #(DRIVE);
      if (random_int(0, 29) == 0) cfg_enable = ~cfg_enable;
      cfg_data = random_int(0, 1);
      if (random_int(0, 2999) == 0) begin
        #(31.0) rst_n = 1'b0;
        #(PERIOD) rst_n = 1'b1;
      end
    end
    end_pulse();
    written_known = 1'b0;
  endtask

  // PILE-UP STIMULUS
  // Edges fall 3 ns past a multiple of 10 ns, never on a clock edge.
  int accepted = 0;
  int piled = 0;

  for (genvar c = 0; c < CHANNELS; c++) begin : channel
    initial begin
      int state, first, width, two;
      state = 7001 + 131 * c;
      #(3.0);
      forever begin
        #(10.0 * (100 + ($random(state) & 32'h7fffffff) % 1400));
        width = 1200 + 10 * (($random(state) & 32'h7fffffff) % 200);
        first = 100 + 10 * (($random(state) & 32'h7fffffff) % 20);
        two = (($random(state) & 32'h7fffffff) % 6) == 0;
        hit[c] = 1'b1;
        #(first) peak[c] = 1'b1;
        #(200.0) peak[c] = 1'b0;
        if (two) begin
          #(400.0) peak[c] = 1'b1;
          #(200.0) peak[c] = 1'b0;
          #(width - first - 800) hit[c] = 1'b0;
        end else begin
          #(width - first - 200) hit[c] = 1'b0;
        end
      end
    end
  end

  always @(negedge clk) begin
    if (accept !== lone_accept || pileup !== lone_pileup)
      report($sformatf("accept %b pileup %b, pile-up logic alone gives %b %b",
                       accept, pileup, lone_accept, lone_pileup));
    accepted += $countones(accept);
    piled += $countones(pileup);
  end

  // RUN
  logic [LENGTH-1:0] word;

  initial begin
    random_state = 48611;
    written = RESET_WORD;
    written_known = 1'b1;
    #(220.0) rst_n = 1'b1;
    repeat (2) @(negedge clk);
    compare_outputs(RESET_WORD, "after reset");

    // full loads with idle cycles, the first reading back the reset value
    for (int n = 0; n < 24; n++) write_word(random_word(), 0, random_int(0, 6));

    // every bit on its own, and all zeros and all ones
    for (int k = 0; k < LENGTH; k++) begin
      word = '0;
      word[k] = 1'b1;
      write_word(word, 0, 1);
    end
    write_word('0, 0, 2);
    write_word('1, 0, 2);
    write_word(RESET_WORD, 0, 2);

    // back to back, enable low for a single cycle
    for (int n = 0; n < 12; n++) write_word(random_word(), 0, 0);

    // pulses longer than 48 cycles
    for (int n = 0; n < 12; n++) write_word(random_word(), random_int(1, 120), random_int(0, 3));

    // pulses shorter than 48 cycles, then two full loads
    for (int n = 0; n < 16; n++) begin
      short_pulse(random_int(1, LENGTH - 1));
      if (n % 4 == 3) short_pulse(1);
      write_word(random_word(), 0, random_int(0, 2));
      write_word(random_word(), 0, random_int(0, 2));
    end

    // reset in the middle of a load, the next load reading back the reset value
    for (int n = 0; n < 6; n++) begin
      write_word(random_word(), 0, 1);
      reset_while_shifting(random_int(1, LENGTH + 20), 9.0 + 17.0 * n);
      write_word(random_word(), 0, 1);
      write_word(random_word(), 0, 1);
    end

    random_traffic(30000);
    write_word(random_word(), 0, 1);
    write_word(random_word(), 0, 4);

    failures += (loads == 0) + (accepted == 0) + (piled == 0);
    $display("loads = %0d", loads);
    $display("checks = %0d", checks);
    $display("accepted = %0d", accepted);
    $display("piled = %0d", piled);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
