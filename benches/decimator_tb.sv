// Decimator testbench

`timescale 1ns / 1ps

module decimator_tb;

  localparam realtime PERIOD = 48.828125;
  localparam realtime HALF = PERIOD / 2;
  localparam int RATIO = 128;
  localparam int SPAN = 3 * (RATIO - 1) + 1;
  localparam int WAKE_CYCLES = 41;
  localparam int SETTLE = WAKE_CYCLES + SPAN + 2;
  localparam int LATENCY = 3;
  localparam int WORDS = 7;
  localparam int CYCLES = WORDS * RATIO + 8;
  localparam int MAX_BITS = 4096;
  localparam int SHOWN = 20;
  localparam int WAKE_EDGES = 16;
  localparam int POWER_UP_RELEASE = 40;
  localparam int FIRST_CHECKED_EDGE = 4;

  // Pattern codes
  localparam int ONES = 0;
  localparam int ZEROS = 1;
  localparam int HALF_SCALE = 2;
  localparam int RANDOM = 3;
  localparam int MODULATOR = 4;

  logic        clk = 1'b0;
  logic        enable;
  logic        ready;
  logic        bitstream = 1'b0;
  logic [21:0] word;
  logic        strobe;
  logic        valid;

  decimator dut (.clk, .enable, .ready, .bitstream, .word, .strobe, .valid);

  // Figures. unknown_outputs counts sampled cycles, and sleep checks, in
  // which any of word, strobe and valid holds an X or a Z.
  int failures = 0;
  int unknown_outputs = 0;

  bit          clock_running = 1'b0;
  int          edge_count = 0;
  int          sync_edge = 0;
  int          first_checked_edge = 0;
  int          release_edge = -1;
  real         release_phase = 0.0;
  bit          converting = 1'b0;
  int          pattern = ONES;
  bit [31:0]   lfsr = 32'h1;
  longint      response [SPAN];
  bit          bits [1:MAX_BITS];
  bit          modulator_bits [MAX_BITS];
  int          modulator_length = 0;
  int          first_valid_word;
  bit          valid_seen = 1'b0;
  int          first_valid_cycle = 0;
  string       words_seen = "";
  int          expected_index = -1;
  longint      expected_word = 0;
  string       case_name = "";
  string       start;

  // Clock, stopped at the level it holds when clock_running falls
  always begin
    wait (clock_running);
    #(HALF);
    if (clock_running)
      clk = ~clk;
  end

  // Modulator release: ready rises release_phase of a period after rising edge release_edge
  // while enable is high, and falls 2 ns after enable falls
  always @(posedge clk) begin
    edge_count++;
    if (edge_count == release_edge && enable === 1'b1)
      ready <= #(release_phase * PERIOD) 1'b1;
  end

  always @(negedge enable)
    ready <= #2 1'b0;

  // Icarus 13 returns 1 from $isunknown inside an automatic task that has
  // arguments or locals, so unknown levels are found by a reduction XOR.
  function automatic bit unknown(input logic [23:0] value);
    return (^value) === 1'bx;
  endfunction

  // Failure report
  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL %s: %s at %0t", case_name, what, $time);
    if (failures == SHOWN)
      $display("further failures are counted but not shown");
  endtask

  // Stimulus bit for input index k, the k-th edge after the synchronised one
  function automatic bit next_bit(input int k);
    case (pattern)
      ONES:       return 1'b1;
      ZEROS:      return 1'b0;
      HALF_SCALE: return k[0];
      MODULATOR:  return modulator_bits[(k - 1) % modulator_length];
      default: begin
        lfsr = lfsr ^ (lfsr << 13);
        lfsr = lfsr ^ (lfsr >> 17);
        lfsr = lfsr ^ (lfsr << 5);
        return lfsr[0];
      end
    endcase
  endfunction

  // Drive each bit half a period before the edge that samples it. Bits ahead
  // of the synchronised edge are scrambled so that a filter which kept them
  // would read wrong.
  always @(negedge clk) begin
    int k;
    bit b;
    k = edge_count + 1 - sync_edge;
    if (converting && k >= 1 && k <= MAX_BITS) begin
      b = next_bit(k);
      bits[k] = b;
      bitstream <= b;
    end else begin
      bitstream <= (edge_count % 3) != 0;
    end
  end

  // Reference sinc3 output with its newest bit at input index newest
  function automatic longint reference(input int newest);
    longint sum = 0;
    for (int k = 0; k < SPAN; k++)
      if (newest - k >= 1 && bits[newest - k])
        sum += response[k];
    return sum;
  endfunction

  // Check one sampled cycle n after the synchronised edge
  task automatic check_cycle(input int n);
    int     index;
    bit     strobe_expected;
    bit     valid_expected;
    longint word_expected;

    if (unknown({word, strobe, valid})) begin
      unknown_outputs++;
      fail($sformatf("unknown output in cycle %0d (word %h, strobe %b, valid %b)", n, word, strobe, valid));
      return;
    end

    index = (n >= RATIO) ? n / RATIO : 0;
    strobe_expected = (n >= RATIO) && (n % RATIO == 0);
    valid_expected = (index >= first_valid_word);
    if (index != expected_index) begin
      expected_index = index;
      expected_word = (index >= 1) ? reference(index * RATIO - LATENCY) : 0;
    end
    word_expected = expected_word;

    if (valid && !valid_seen) begin
      valid_seen = 1'b1;
      first_valid_cycle = n;
    end
    if (strobe)
      words_seen = {words_seen, $sformatf(" %0d", word)};

    if (strobe !== strobe_expected)
      fail($sformatf("strobe %b in cycle %0d, expected %b", strobe, n, strobe_expected));
    if (valid !== valid_expected)
      fail($sformatf("valid %b in cycle %0d, expected %b", valid, n, valid_expected));
    if (word !== 22'(word_expected))
      fail($sformatf("word %0d in cycle %0d, expected %0d", word, n, word_expected));

    // Known levels, independent of the convolution
    if (strobe && index * RATIO - LATENCY - (SPAN - 1) >= 1) begin
      if (pattern == ONES && word !== 22'h200000)
        fail($sformatf("full scale read %0d, expected 2^21", word));
      if (pattern == HALF_SCALE && word !== 22'h100000)
        fail($sformatf("half scale read %0d, expected 2^20", word));
      if (pattern == ZEROS && word !== 22'h0)
        fail($sformatf("zero scale read %0d, expected 0", word));
    end
  endtask

  always @(negedge clk)
    if (converting && edge_count >= first_checked_edge)
      check_cycle(edge_count - sync_edge);

  // Check that the outputs are cleared while enable is low
  task automatic check_asleep(input string when);
    if (unknown({word, strobe, valid})) begin
      unknown_outputs++;
      fail($sformatf("unknown output %s (word %h, strobe %b, valid %b)", when, word, strobe, valid));
    end else if (word !== 0 || strobe !== 0 || valid !== 0) begin
      fail($sformatf("outputs not cleared %s (word %0d, strobe %b, valid %b)", when, word, strobe, valid));
    end
  endtask

  // Raise enable now, and the release release_edges rising edges later
  task automatic start_conversion(input int release_edges, input real phase);
    for (int k = 1; k <= MAX_BITS; k++)
      bits[k] = 1'b0;
    valid_seen = 1'b0;
    words_seen = "";
    expected_index = -1;
    enable = 1'b1;
    release_edge = edge_count + release_edges;
    release_phase = phase;
    sync_edge = release_edge + 2;
    converting = 1'b1;
  endtask

  // Raise enable a fraction of a period after a rising edge
  task automatic raise_enable(input real phase);
    @(posedge clk);
    #(phase * PERIOD);
    start_conversion(WAKE_EDGES, phase);
  endtask

  // Lower enable and check that the outputs clear without a clock edge
  task automatic lower_enable();
    converting = 1'b0;
    release_edge = -1;
    enable = 1'b0;
    #1;
    check_asleep("1 ns after enable fell");
  endtask

  // Sleep after a conversion, and check that the outputs stay cleared with the clock running
  task automatic end_conversion();
    lower_enable();
    repeat (5) @(negedge clk);
    check_asleep("5 cycles after enable fell");
  endtask

  // Run until the last word and report it
  task automatic finish_conversion();
    wait (edge_count - sync_edge >= CYCLES);
    @(negedge clk);
    if (valid_seen)
      $display("  %0d cycles checked, valid rose in cycle %0d (expected %0d), words%s", CYCLES,
               first_valid_cycle, first_valid_word * RATIO, words_seen);
    else
      $display("  %0d cycles checked, valid never rose (expected in cycle %0d), words%s", CYCLES,
               first_valid_word * RATIO, words_seen);
  endtask

  // One conversion with the clock running
  task automatic convert(input string name, input int kind, input real phase, input bit [31:0] seed);
    case_name = name;
    pattern = kind;
    lfsr = seed;
    $display("case %s: enable raised %.2f of a period after a rising edge, ready %0d edges later",
             name, phase, WAKE_EDGES);
    raise_enable(phase);
    finish_conversion();
    end_conversion();
  endtask

  // Sleep with the clock stopped at level, then wake with the clock restarted
  task automatic stopped_clock(input string name, input bit level, input real restart_delay);
    string level_name;
    case_name = name;
    pattern = RANDOM;
    lfsr = 32'h1F2E3D4C;
    level_name = level ? "high" : "low";
    $display("case %s: clock stopped %0s before enable falls, restarted %.0f ns after it rises",
             name, level_name, restart_delay);
    raise_enable(0.4);
    finish_conversion();
    if (valid !== 1'b1)
      fail("valid low before the sleep");

    // Stop the clock, then sleep
    if (level)
      @(posedge clk);
    else
      @(negedge clk);
    clock_running = 1'b0;
    #(3 * PERIOD);
    lower_enable();
    #2000;
    check_asleep("after 2 us asleep with the clock stopped");

    // Wake with the clock still stopped, then restart it
    lfsr = 32'h5A5A1234;
    start_conversion(WAKE_EDGES, 0.4);
    #(restart_delay);
    check_asleep("after enable rose with the clock stopped");
    clock_running = 1'b1;
    finish_conversion();
    end_conversion();
  endtask

  // Enable low for a few nanoseconds between two edges
  task automatic short_sleep();
    case_name = "short_sleep";
    pattern = RANDOM;
    lfsr = 32'hC0FFEE11;
    $display("case %s: enable low for 5 ns between edges, after the first valid word", case_name);
    raise_enable(0.2);
    wait (edge_count - sync_edge >= (first_valid_word + 1) * RATIO + 17);
    @(posedge clk);
    #(0.3 * PERIOD);
    lower_enable();
    #4;
    start_conversion(WAKE_EDGES, 0.2);
    finish_conversion();
    end_conversion();
  endtask

  // Power-up with enable already high and the clock running from the start
  // ready is unknown for the first nanoseconds, low after them, and rises when the modulator is
  // released POWER_UP_RELEASE edges later. With forced set, the registers power up in a state that
  // silicon can take: synchroniser released, wake count at its end, valid set and the filter not
  // cleared. Outputs are checked from the fourth rising edge on.
  task automatic enable_high_start(input string name, input bit forced);
    case_name = name;
    pattern = RANDOM;
    lfsr = 32'h6D2B79F5;
    first_checked_edge = FIRST_CHECKED_EDGE;
    $display("case %s: enable high from time zero, registers %0s, modulator released after edge %0d",
             name, forced ? "forced to the released state" : "unknown", POWER_UP_RELEASE);

    // Power up the registers
    if (forced) begin
      force dut.sync = 2'b11;
      force dut.phase = 7'd100;
      force dut.wake_count = 9'(SETTLE);
      force dut.integ1 = 22'h01F3A5;
      force dut.integ2 = 22'h2C4E17;
      force dut.integ3 = 22'h159B62;
      force dut.delay1 = 22'h0D1E2F;
      force dut.delay2 = 22'h33A0C4;
      force dut.delay3 = 22'h087F19;
      force dut.word = 22'h1A2B3C;
      force dut.strobe = 1'b0;
      force dut.valid = 1'b1;
      #1;
      release dut.sync;
      release dut.phase;
      release dut.wake_count;
      release dut.integ1;
      release dut.integ2;
      release dut.integ3;
      release dut.delay1;
      release dut.delay2;
      release dut.delay3;
      release dut.word;
      release dut.strobe;
      release dut.valid;
    end

    // Hold the modulator in reset, with ready low, once the supply is up
    #1;
    ready = 1'b0;

    // Convert from the release, then sleep
    start_conversion(POWER_UP_RELEASE, 0.025);
    clock_running = 1'b1;
    finish_conversion();
    first_checked_edge = 0;
    end_conversion();
  endtask

  // Modulator bits from the file named by +bits=, one a line after // comments
  task automatic load_modulator_bits();
    string path;
    string line;
    int    file;
    if (!$value$plusargs("bits=%s", path))
      $fatal(1, "no +bits=FILE for the modulator case");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.substr(0, 1) == "//")
        continue;
      if (line == "0\n" || line == "1\n") begin
        if (modulator_length == MAX_BITS)
          $fatal(1, "%s holds more than %0d bits", path, MAX_BITS);
        modulator_bits[modulator_length] = (line == "1\n");
        modulator_length++;
      end else begin
        $fatal(1, "%s: unexpected line '%s'", path, line);
      end
    end
    $fclose(file);
    if (modulator_length < 2 * RATIO)
      $fatal(1, "%s holds %0d bits, fewer than %0d", path, modulator_length, 2 * RATIO);
    $display("read %0d modulator bits from %s", modulator_length, path);
  endtask

  initial begin
    longint box [RATIO];
    longint pair [2 * RATIO - 1];
    longint total;

    // Impulse response, three boxcars of 128 convolved
    for (int k = 0; k < RATIO; k++)
      box[k] = 1;
    for (int k = 0; k < 2 * RATIO - 1; k++) begin
      pair[k] = 0;
      for (int j = 0; j < RATIO; j++)
        if (k - j >= 0 && k - j < RATIO)
          pair[k] += box[j] * box[k - j];
    end
    total = 0;
    for (int k = 0; k < SPAN; k++) begin
      response[k] = 0;
      for (int j = 0; j < RATIO; j++)
        if (k - j >= 0 && k - j < 2 * RATIO - 1)
          response[k] += box[j] * pair[k - j];
      total += response[k];
    end
    if (total != 64'd1 << 21)
      $fatal(1, "the reference response sums to %0d", total);

    // First word whose oldest bit follows the wake
    first_valid_word = 1;
    while (first_valid_word * RATIO - LATENCY - (SPAN - 1) < WAKE_CYCLES + 1)
      first_valid_word++;
    $display("first valid word expected: %0d, at cycle %0d after the synchronised edge",
             first_valid_word, first_valid_word * RATIO);

    // Power-up with enable already high, in its own run
    if (!$value$plusargs("start=%s", start))
      start = "enable_low";
    if (start == "enable_high" || start == "enable_high_released") begin
      enable = 1'b1;
      enable_high_start(start, start == "enable_high_released");
      $display("failures = %0d", failures);
      $display("unknown_outputs = %0d", unknown_outputs);
      $finish(0);
    end
    if (start != "enable_low")
      $fatal(1, "unknown +start=%s", start);

    load_modulator_bits();

    // Power-up with enable low and the clock stopped
    case_name = "power_up";
    $display("case power_up: enable low with the clock stopped, then running");
    #5;
    enable = 1'b0;
    ready = 1'b0;
    #1;
    check_asleep("1 ns after enable went low at power-up");
    #100;
    clock_running = 1'b1;
    repeat (10) @(negedge clk);
    check_asleep("10 cycles after the clock started");

    // Patterns, enable at several phases
    convert("all_ones", ONES, 0.1, 32'h1);
    convert("all_zeros", ZEROS, 0.3, 32'h1);
    convert("half_scale", HALF_SCALE, 0.45, 32'h1);
    convert("random", RANDOM, 0.6, 32'h2545F491);
    convert("modulator", MODULATOR, 0.8, 32'h1);
    convert("random_late", RANDOM, 0.95, 32'h9E3779B9);

    // Sleep and wake
    stopped_clock("stopped_low", 1'b0, 1000);
    stopped_clock("stopped_high", 1'b1, 130);
    short_sleep();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
