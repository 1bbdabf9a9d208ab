`timescale 1ns / 1ps

module sar_tb;

  localparam real RATIO = 1.017;
  localparam real TARGET_HZ = 8.0e6;
  localparam real WINDOW_NS = 16000.0;
  localparam int  TARGET_COUNT = 128;
  localparam real LIMIT_NS = 120000.0;

  // stimulus and oscillator settings
  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic reference_running = 1'b0;
  real  base_hz = TARGET_HZ;
  real  start_delay_ns = 2000.0;
  logic dead = 1'b0;

  logic       osc;
  logic [5:0] code;
  logic       done;

  telrix_trim dut (
    .clk_ref(clk_ref),
    .rst_n  (rst_n),
    .en     (en),
    .osc    (osc),
    .code   (code),
    .done   (done)
  );

  oscillator_model oscillator (
    .enable        (en),
    .code          (code),
    .base_hz       (base_hz),
    .ratio         (RATIO),
    .start_delay_ns(start_delay_ns),
    .dead          (dead),
    .osc           (osc)
  );

  // second copy of the model for the expected code
  logic       probe_enable = 1'b0;
  logic [5:0] probe_code = 6'd0;
  logic       probe_osc;
  logic       probe_window = 1'b0;
  int         probe_count;

  oscillator_model probe (
    .enable        (probe_enable),
    .code          (probe_code),
    .base_hz       (base_hz),
    .ratio         (RATIO),
    .start_delay_ns(0.0),
    .dead          (dead),
    .osc           (probe_osc)
  );

  always @(posedge probe_osc) if (probe_window) probe_count = probe_count + 1;

  // 1 MHz reference, stops low when reference_running falls
  always begin
    wait (reference_running);
    clk_ref = 1'b1;
    #500;
    clk_ref = 1'b0;
    #500;
  end

  // done edges
  int  done_rises;
  real done_ns;

  always @(posedge done) begin
    done_rises = done_rises + 1;
    done_ns = $realtime;
  end

  int failures = 0;
  int case_failures;

  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      case_failures = case_failures + 1;
      $display("  miss: %s", what);
    end
  endfunction

  // expected code from the model's own edges
  // Each code runs 1 us to settle and 16 us counted, as the search does. The
  // count of a 16 us window can differ by one with phase, so a code whose ideal
  // count lies between 128 and 129 would make the expected code ambiguous.
  int counts[64];

  task automatic expect_code(output int expected);
    real ideal;
    int  low, high;
    probe_enable = 1'b1;
    for (int c = 0; c < 64; c++) begin
      probe_code = 6'(c);
      #1000;
      probe_count = 0;
      probe_window = 1'b1;
      #(WINDOW_NS);
      probe_window = 1'b0;
      counts[c] = probe_count;
    end
    probe_enable = 1'b0;
    #1000;

    expected = 0;
    for (int c = 0; c < 64; c++)
      if (counts[c] <= TARGET_COUNT) expected = c;

    if (dead !== 1'b1) begin
      for (int c = 0; c < 64; c++) begin
        ideal = WINDOW_NS * 1.0e-9 * base_hz * (RATIO ** real'(c));
        low = int'($floor(ideal));
        high = int'($ceil(ideal));
        check(counts[c] >= low && counts[c] <= high,
              $sformatf("model count %0d at code %0d, ideal %.3f", counts[c], c, ideal));
        check(!(ideal > real'(TARGET_COUNT) - 0.01 && ideal < real'(TARGET_COUNT) + 1.01),
              $sformatf("code %0d has an ideal count of %.3f, which makes the case ambiguous", c, ideal));
      end
    end
  endtask

  // one case
  // The search is released when rst_n and en are both high. A late enable
  // rises enable_after_ns after rst_n, a dropped enable falls drop_at_ns after
  // the release for drop_ns, and a stopped reference stops stop_at_ns after the
  // release. Zero leaves each event out.
  task automatic run_case(
    input string name,
    input real   base,
    input real   start_delay,
    input bit    is_dead,
    input real   phase_ns,
    input real   enable_after_ns,
    input real   drop_at_ns,
    input real   drop_ns,
    input real   stop_at_ns
  );
    int  expected;
    bit  expect_done;
    real release_ns;
    logic [5:0] code_at_done;
    string verdict;

    case_failures = 0;
    rst_n = 1'b0;
    en = 1'b0;
    base_hz = base;
    start_delay_ns = start_delay;
    dead = is_dead;
    reference_running = 1'b1;
    expect_code(expected);
    expect_done = !is_dead && stop_at_ns == 0.0;

    // release against the reference phase
    @(posedge clk_ref);
    #(phase_ns);
    check(code === 6'b100000 && done === 1'b0, "outputs not at their reset values in reset");
    if (enable_after_ns == 0.0) begin
      en = 1'b1;
      rst_n = 1'b1;
    end else begin
      rst_n = 1'b1;
      #(enable_after_ns);
      check(code === 6'b100000 && done === 1'b0, "search left reset while en was low");
      en = 1'b1;
    end
    release_ns = $realtime;
    done_rises = 0;

    // enable dropped mid-search
    if (drop_at_ns != 0.0) begin
      #(drop_at_ns);
      check(done === 1'b0, "done high before the enable dropped");
      en = 1'b0;
      #10;
      check(code === 6'b100000 && done === 1'b0, "search not reset by the low enable");
      #(drop_ns - 10.0);
      check(code === 6'b100000 && done === 1'b0, "search left reset while en was low");
      en = 1'b1;
      release_ns = $realtime;
      done_rises = 0;
    end

    // reference stopped mid-search
    if (stop_at_ns != 0.0) begin
      #(stop_at_ns);
      reference_running = 1'b0;
    end

    // run past the limit
    while (done !== 1'b1 && $realtime - release_ns < LIMIT_NS + 80000.0) #100;
    code_at_done = code;
    #10000;

    if (expect_done) begin
      check(done === 1'b1, "done low");
      check(done_rises == 1, $sformatf("done rose %0d times after the release", done_rises));
      check(done_ns - release_ns <= LIMIT_NS,
            $sformatf("done %.3f us after the release", (done_ns - release_ns) / 1000.0));
      check(code === 6'(expected), $sformatf("code %0d, expected %0d", code, expected));
      check(code === code_at_done, "code moved after done");
    end else begin
      check(done === 1'b0 && done_rises == 0, "done rose");
      if (stop_at_ns == 0.0)
        check(code === 6'(expected), $sformatf("code %0d, expected %0d", code, expected));
    end

    verdict = case_failures == 0 ? "pass" : $sformatf("FAIL (%0d)", case_failures);
    if (stop_at_ns != 0.0)
      $display("case %-22s code not checked       done %0b  expected done 0  %s",
               name, done, verdict);
    else if (done === 1'b1)
      $display("case %-22s expected code %2d  code %2d  done 1  release to done %7.3f us  %s",
               name, expected, code, (done_ns - release_ns) / 1000.0, verdict);
    else
      $display("case %-22s expected code %2d  code %2d  done %0b  expected done %0d  %s",
               name, expected, code, done, expect_done, verdict);
    failures = failures + case_failures;
    reference_running = 1'b1;
  endtask

  // base frequency with the 8 MHz crossing at a given code
  function automatic real crossing_at(input real position);
    return TARGET_HZ / (RATIO ** position);
  endfunction

  initial begin
    #3000;
    //        name                    base               start   dead  phase  enable late  drop at   drop for  stop at
    run_case("ordinary_20",           crossing_at(20.5),  1800.0, 1'b0, 137.0, 0.0,         0.0,      0.0,      0.0);
    run_case("ordinary_43",           crossing_at(43.5),  2200.0, 1'b0, 611.0, 0.0,         0.0,      0.0,      0.0);
    run_case("msb_kept_32",           crossing_at(32.5),  1800.0, 1'b0, 250.0, 0.0,         0.0,      0.0,      0.0);
    run_case("msb_cleared_31",        crossing_at(31.5),  1800.0, 1'b0, 499.0, 0.0,         0.0,      0.0,      0.0);
    run_case("start_delay_3us_47",    crossing_at(47.5),  3000.0, 1'b0, 1.0,   0.0,         0.0,      0.0,      0.0);
    run_case("low_end_code_0",        crossing_at(0.5),   1800.0, 1'b0, 733.0, 0.0,         0.0,      0.0,      0.0);
    run_case("low_end_all_above",     8.6e6,              1800.0, 1'b0, 50.0,  0.0,         0.0,      0.0,      0.0);
    run_case("high_end_code_62",      crossing_at(62.5),  2200.0, 1'b0, 333.0, 0.0,         0.0,      0.0,      0.0);
    run_case("high_end_none_reach",   crossing_at(64.7),  2200.0, 1'b0, 900.0, 0.0,         0.0,      0.0,      0.0);
    run_case("enable_late_25",        crossing_at(25.5),  1800.0, 1'b0, 420.0, 150000.0,    0.0,      0.0,      0.0);
    run_case("enable_dropped_38",     crossing_at(38.5),  1800.0, 1'b0, 270.0, 0.0,         70000.0,  5000.0,   0.0);
    run_case("enable_dropped_late_9", crossing_at(9.5),   2200.0, 1'b0, 810.0, 30000.0,     112500.0, 600.0,    0.0);
    run_case("dead_oscillator",       crossing_at(30.5),  1800.0, 1'b1, 160.0, 0.0,         0.0,      0.0,      0.0);
    run_case("reference_stopped",     crossing_at(30.5),  1800.0, 1'b0, 580.0, 0.0,         0.0,      0.0,      50000.0);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
