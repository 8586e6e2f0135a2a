// Self-checking testbench of sar_ctrl around the real-number model of the analog core

`timescale 1ns / 10ps

module logic_bench;

  localparam real Vcm = 0.9;
  localparam real Lsb = 1.0 / 256.0;
  localparam real FastPeriodNs = 100.0;
  localparam real SlowPeriodNs = 1000.0;
  localparam real TimeLimitNs = 20.0e6;
  localparam logic [9:0] Clock0 = 10'b00_0000_0001;
  localparam logic [9:0] Clock8 = 10'b01_0000_0000;
  localparam logic [9:0] Clock9 = 10'b10_0000_0000;

  // stimulus
  real period_ns = FastPeriodNs;
  real vin = Vcm + 0.5 * Lsb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic fast = 1'b1;

  logic track, integrate_en, compare_en, decision, fast_bias, comp, eoc;
  logic [7:0] data;

  sar_ctrl ctrl (
      .clk, .rst_n, .fast, .comp, .track, .integrate_en, .compare_en, .decision, .fast_bias,
      .data, .eoc
  );

  sar_adc_model analog (
      .clk, .track, .integrate_en, .compare_en, .decision, .fast_bias, .vin, .comp
  );

  // A new period takes effect at the next rising edge.
  real cycle_ns = FastPeriodNs;

  initial begin
    #(FastPeriodNs / 2.0);
    forever begin
      cycle_ns = period_ns;
      clk = 1'b1;
      #(cycle_ns / 2.0) clk = 1'b0;
      #(cycle_ns / 2.0);
    end
  end

  // ideal converter
  function automatic real centre(input int code);
    return Vcm + (code - 127.5) * Lsb;
  endfunction

  function automatic int ideal_code(input real level);
    real position;
    position = (level - Vcm) / Lsb + 128.0;
    if (position < 0.0) return 0;
    if (position >= 255.0) return 255;
    return $rtoi(position);
  endfunction

  function automatic bit one_hot(input logic [9:0] state);
    return state != 0 && (state & (state - 10'd1)) == 0;
  endfunction

  function automatic int hot_index(input logic [9:0] state);
    if (!one_hot(state)) return -1;
    for (int k = 0; k < 10; k++) if (state[k]) return k;
    return -1;
  endfunction

  // case bookkeeping
  localparam int Cases = 16;
  string case_names[Cases];
  int case_checks[Cases];
  int case_failures[Cases];
  int case_results[Cases];
  int case_count = 0;
  int current = 0;
  int failures = 0;
  int bias_changes_at_start = 0;

  task automatic begin_case(input string name);
    current = case_count;
    case_names[current] = name;
    case_checks[current] = 0;
    case_failures[current] = 0;
    case_results[current] = 0;
    case_count = case_count + 1;
    bias_changes_at_start = analog.bias_changes;
  endtask

  task automatic fail(input string message);
    failures = failures + 1;
    case_failures[current] = case_failures[current] + 1;
    $display("FAIL %s at %0t: %s", case_names[current], $realtime, message);
  endtask

  task automatic expect_bit(input string name, input logic actual, input logic expected);
    case_checks[current] = case_checks[current] + 1;
    if (actual !== expected) fail($sformatf("%s is %b, expected %b", name, actual, expected));
  endtask

  task automatic expect_true(input bit condition, input string message);
    case_checks[current] = case_checks[current] + 1;
    if (!condition) fail(message);
  endtask

  // A case must have checked at least the results that it converts, so that a reference that
  // never expects one cannot pass it. The model's count of bias changes during a
  // conversion must not grow.
  task automatic end_case(input int results_least);
    expect_true(case_results[current] >= results_least,
                $sformatf("%0d results checked, the case has at least %0d", case_results[current],
                          results_least));
    expect_true(analog.bias_changes == bias_changes_at_start,
                $sformatf("the model saw the bias change %0d times during a conversion",
                          analog.bias_changes - bias_changes_at_start));
  endtask

  // Reference of the controller, from the specification: a two-stage release synchroniser, a
  // ring held at clock 9 in reset whose bit 0 loads NOR(bits 0 to 8), two warm-up conversions,
  // FAST taken at the clock 9 edge. It reads only the bench's own inputs.
  logic [1:0] sync_ref = 2'b00;
  logic [9:0] ring_ref = Clock9;
  int warm_ref = 0;
  logic fast_ref = 1'b0;
  bit fast_ref_known = 0;
  bit sampling_full = 0;
  int code_ref = -1;
  int eoc_ref = -1;
  int result_ref = -1;
  bit started = 0;
  bit compare_ring = 0;
  realtime eoc_edge = 0;
  realtime data_changed_at = 0;

  // RST_N released on a rising edge may be seen at that edge or at the next. The reference
  // assumes the later one and moves on by one clock if TRACK falls a clock early.
  realtime tie_time = -1.0;
  bit tie_pending = 0;
  int edges_since_tie = 0;

  bit conversion_ended = 0;
  event rose;
  event ended;

  always @(data) data_changed_at = $realtime;

  always @(negedge rst_n) begin
    started = 1;
    sync_ref = 2'b00;
    ring_ref = Clock9;
    warm_ref = 0;
    fast_ref_known = 0;
    sampling_full = 1;
    code_ref = -1;
    eoc_ref = 0;
    tie_pending = 0;
  end

  task automatic advance_reference(input bit release_seen);
    logic [9:0] ring_before;
    bit released;
    ring_before = ring_ref;
    released = sync_ref[1];
    conversion_ended = 0;
    sync_ref = release_seen ? {sync_ref[0], 1'b1} : 2'b00;

    if (!released) begin
      ring_ref = Clock9;
      eoc_ref = 0;
      sampling_full = 1;
      return;
    end

    ring_ref = {ring_before[8:0], ~|ring_before[8:0]};

    if (ring_before[8]) begin
      conversion_ended = ring_before == Clock8;
      if (!one_hot(ring_before)) eoc_ref = -1;
      else if (warm_ref < 2) eoc_ref = 0;
      else if (fast_ref_known && fast !== fast_ref) eoc_ref = 0;
      else if (code_ref >= 0) eoc_ref = 1;
      else eoc_ref = -1;
      result_ref = code_ref;
      if (warm_ref < 2) warm_ref = warm_ref + 1;
      fast_ref = fast;
      fast_ref_known = 1;
    end else begin
      eoc_ref = one_hot(ring_before) ? 0 : -1;
    end

    if (ring_ref == Clock9) sampling_full = 1;
    else if (!one_hot(ring_ref)) sampling_full = 0;
    if (ring_ref == Clock0) code_ref = -1;
  endtask

  task automatic check_outputs(input bit high_half);
    int clock;
    clock = hot_index(ring_ref);
    if (clock >= 0) begin
      expect_bit("TRACK", track, clock == 9 || (clock == 0 && high_half));
      expect_bit("COMPARE_EN", compare_en, clock >= 1 && clock <= 8);
      expect_bit("INTEGRATE_EN", integrate_en, clock >= 2 && clock <= 8);
      if (clock >= 2 && clock <= 8 && code_ref >= 0)
        expect_bit($sformatf("DECISION in clock %0d", clock), decision, code_ref[9-clock]);
    end
    if (eoc_ref >= 0) expect_bit("EOC", eoc, eoc_ref[0]);
    if (eoc_ref == 1) begin
      case_checks[current] = case_checks[current] + 1;
      if (data !== 8'(result_ref)) fail($sformatf("DATA is %0d, expected %0d", data, result_ref));
    end
    if (fast_ref_known) expect_bit("FAST_BIAS", fast_bias, fast_ref);
  endtask

  always @(posedge clk) begin
    bit seen;
    if (started) begin
      if (eoc_ref == 1)
        expect_true(data_changed_at <= eoc_edge, "DATA changed while EOC was high");

      seen = rst_n === 1'b1 && $realtime != tie_time;
      if ($realtime == tie_time) begin
        tie_pending = 1;
        edges_since_tie = 0;
      end else if (tie_pending) edges_since_tie = edges_since_tie + 1;
      advance_reference(seen);
      if (eoc_ref == 1) eoc_edge = $realtime;
      -> rose;
      if (conversion_ended) -> ended;

      #1;
      check_outputs(1);
      if (eoc_ref == 1) case_results[current] = case_results[current] + 1;
      if (compare_ring) begin
        case_checks[current] = case_checks[current] + 1;
        if (ctrl.ring !== ring_ref) fail($sformatf("ring is %b, expected %b", ctrl.ring, ring_ref));
      end
    end
  end

  always @(negedge clk) begin
    if (started) begin
      #1;
      if (tie_pending && edges_since_tie == 2) begin
        tie_pending = 0;
        if (track === 1'b0) advance_reference(1);
      end
      if (ring_ref == Clock0 && sampling_full && sync_ref[1]) code_ref = ideal_code(vin);
      check_outputs(0);
    end
  end

  // stimulus steps
  task automatic convert(input real level);
    @(ended);
    #2 vin = level;
  endtask

  task automatic last_result();
    @(ended);
    #2;
  endtask

  task automatic wait_clock(input int clock);
    @(rose);
    while (hot_index(ring_ref) != clock) @(rose);
  endtask

  task automatic set_mode(input bit fast_mode);
    fast = fast_mode;
    period_ns = fast_mode ? FastPeriodNs : SlowPeriodNs;
  endtask

  // Each level is applied during the clock 9 that samples it, while the previous result is
  // still on DATA.
  real levels[$];

  task automatic convert_levels();
    for (int n = 0; n < levels.size(); n++) convert(levels[n]);
    last_result();
  endtask

  // The reset is asserted assert_ns into a clock, held for hold_clocks rising edges and released
  // release_ns after a rising edge. A release_ns of one period falls on the next rising edge.
  task automatic reset_cycle(input int clock, input real assert_ns, input int hold_clocks,
                             input real release_ns);
    wait_clock(clock);
    if (clock == 9) expect_true(eoc_ref == 1, "no EOC in the clock where the reset is asserted");
    #(assert_ns) rst_n = 1'b0;
    #0.5;
    expect_bit("EOC just after the reset is asserted", eoc, 1'b0);
    expect_bit("TRACK just after the reset is asserted", track, 1'b1);
    expect_bit("COMPARE_EN just after the reset is asserted", compare_en, 1'b0);
    expect_bit("INTEGRATE_EN just after the reset is asserted", integrate_en, 1'b0);
    repeat (hold_clocks) @(rose);
    if (release_ns == cycle_ns) tie_time = $realtime + release_ns;
    #(release_ns) rst_n = 1'b1;
  endtask

  // two conversions dropped, then three results
  task automatic reset_and_convert(input int clock, input real assert_ns, input int hold_clocks,
                                   input real release_ns, input int first_code);
    reset_cycle(clock, assert_ns, hold_clocks, release_ns);
    convert(centre(first_code));
    for (int n = 0; n < 3; n++) convert(centre((first_code + 83 * n + 17) % 256));
    last_result();
  endtask

  integer seed = 7;

  function automatic real random_level();
    int code;
    real offset;
    code = ($random(seed) & 32'h7fff_ffff) % 256;
    offset = ((($random(seed) & 32'h7fff_ffff) % 901) - 450) / 1000.0;
    return centre(code) + offset * Lsb;
  endfunction

  real release_offsets[$];
  int edges;

  initial begin
    $timeformat(-9, 2, " ns", 0);

    begin_case("power_up");
    #1 rst_n = 1'b0;
    repeat (5) @(rose);
    #30 rst_n = 1'b1;
    convert(centre(128));
    convert(centre(127));
    convert(centre(12));
    last_result();
    end_case(2);

    // every code at its centre, then levels anywhere in a code
    begin_case("codes_fast");
    levels.delete();
    for (int code = 0; code < 256; code++) levels.push_back(centre(code));
    for (int n = 0; n < 40; n++) levels.push_back(random_level());
    convert_levels();
    end_case(levels.size());

    begin_case("overrange_fast");
    levels.delete();
    levels.push_back(0.0);
    levels.push_back(centre(1));
    levels.push_back(1.98);
    levels.push_back(centre(254));
    levels.push_back(0.0);
    levels.push_back(centre(128));
    levels.push_back(1.98);
    levels.push_back(centre(127));
    convert_levels();
    end_case(levels.size());

    // Each state is written between edges, in a clock that moves on by one from state to
    // state, and the conversion after it takes the state's low byte as its code.
    begin_case("ring_states");
    compare_ring = 1;
    for (int value = 0; value < 1024; value++) begin
      repeat (value % 10) @(rose);
      @(negedge clk);
      #(cycle_ns / 4.0);
      vin = centre(value % 256);
      ctrl.ring = 10'(value);
      ring_ref = 10'(value);
      sampling_full = 0;
      code_ref = -1;
      eoc_ref = -1;
      edges = 0;
      while (!one_hot(ctrl.ring) && edges < 10) begin
        @(rose);
        #1 edges = edges + 1;
      end
      expect_true(edges <= 9 && one_hot(ctrl.ring),
                  $sformatf("ring set to %b is not one-hot %0d clocks later", 10'(value), edges));
      while (eoc_ref != 1 && edges < 40) begin
        @(rose);
        #1 edges = edges + 1;
      end
      expect_true(eoc_ref == 1, $sformatf("no result after the ring was set to %b", 10'(value)));
    end
    compare_ring = 0;
    end_case(1024);

    // FAST toggled in clock 4: as a pulse it changes nothing, held it drops the result
    begin_case("fast_mid_conversion");
    convert(centre(99));
    wait_clock(4);
    #10 fast = 1'b0;
    wait_clock(6);
    #10 fast = 1'b1;
    convert(centre(157));
    wait_clock(4);
    #10 fast = 1'b0;
    convert(centre(70));
    convert(centre(186));
    wait_clock(4);
    #10 fast = 1'b1;
    convert(centre(41));
    convert(centre(215));
    last_result();
    end_case(4);

    // FAST and CLK changed together right after an EOC
    begin_case("fast_to_slow_after_eoc");
    convert(centre(244));
    @(ended);
    expect_true(eoc_ref == 1, "no EOC ahead of the change of FAST");
    #2 vin = centre(3);
    #3 set_mode(1'b0);
    convert(centre(128));
    convert(centre(2));
    last_result();
    end_case(3);

    begin_case("codes_slow");
    levels.delete();
    for (int code = 0; code < 4; code++) levels.push_back(centre(code));
    for (int code = 252; code < 256; code++) levels.push_back(centre(code));
    levels.push_back(centre(127));
    levels.push_back(centre(128));
    for (int code = 12; code < 256; code += 29) levels.push_back(centre(code));
    for (int n = 0; n < 16; n++) levels.push_back(random_level());
    convert_levels();
    end_case(levels.size());

    begin_case("overrange_slow");
    levels.delete();
    levels.push_back(1.98);
    levels.push_back(centre(0));
    levels.push_back(0.0);
    levels.push_back(centre(255));
    levels.push_back(1.98);
    levels.push_back(centre(12));
    convert_levels();
    end_case(levels.size());

    // Release on both edges, a step either side of them and in both halves. The reset is
    // asserted in a different clock each time, clock 9 included while EOC is high.
    release_offsets.delete();
    release_offsets.push_back(1.0);
    release_offsets.push_back(0.0001);
    release_offsets.push_back(0.25);
    release_offsets.push_back(0.4999);
    release_offsets.push_back(0.5);
    release_offsets.push_back(0.5001);
    release_offsets.push_back(0.75);
    release_offsets.push_back(0.9999);
    release_offsets.push_back(0.01);
    release_offsets.push_back(0.99);

    begin_case("reset_phases_slow");
    for (int n = 0; n < release_offsets.size(); n++)
      reset_and_convert((n + 3) % 10, 0.3 * cycle_ns, 3, release_offsets[n] * cycle_ns, 23 * n);
    end_case(3 * release_offsets.size());

    begin_case("slow_to_fast_after_eoc");
    convert(centre(157));
    @(ended);
    expect_true(eoc_ref == 1, "no EOC ahead of the change of FAST");
    #2 vin = centre(254);
    #3 set_mode(1'b1);
    convert(centre(1));
    convert(centre(99));
    last_result();
    end_case(3);

    begin_case("reset_phases_fast");
    for (int n = 0; n < release_offsets.size(); n++)
      reset_and_convert((n + 3) % 10, 0.3 * cycle_ns, 3, release_offsets[n] * cycle_ns, 31 * n + 5);
    end_case(3 * release_offsets.size());

    begin_case("long_reset");
    reset_and_convert(5, 30.0, 50, 0.3 * cycle_ns, 186);
    end_case(3);

    $display("");
    for (int n = 0; n < case_count; n++)
      $display("%-24s %7d checks %5d failures %5d results", case_names[n], case_checks[n],
               case_failures[n], case_results[n]);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TimeLimitNs);
    $fatal(1, "logic_bench: time limit reached in case %s", case_names[current]);
  end

endmodule
