`timescale 1ns / 1ps

module reset_test;

  logic clk_ref = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic osc;
  logic [5:0] code;
  logic done;

  telrix_trim dut (
    .clk_ref(clk_ref),
    .rst_n  (rst_n),
    .en     (en),
    .osc    (osc),
    .code   (code),
    .done   (done)
  );

  // the 8 MHz crossing between codes 36 and 37
  oscillator_model oscillator (
    .enable        (en),
    .code          (code),
    .base_hz       (8.0e6 / (1.017 ** 36.5)),
    .ratio         (1.017),
    .start_delay_ns(1800.0),
    .dead          (1'b0),
    .osc           (osc)
  );

  always #500 clk_ref = ~clk_ref;

  // unknown outputs after the first reset
  bit checking = 1'b0;
  int unknown_outputs = 0;
  int checks = 0;
  int done_rises = 0;

  task automatic check_outputs(input string where);
    checks = checks + 1;
    if ($isunknown(code)) begin
      unknown_outputs = unknown_outputs + 1;
      $display("unknown code %b at %.3f us (%s)", code, $realtime / 1000.0, where);
    end
    if ($isunknown(done)) begin
      unknown_outputs = unknown_outputs + 1;
      $display("unknown done %b at %.3f us (%s)", done, $realtime / 1000.0, where);
    end
  endtask

  always @(code or done) if (checking) check_outputs("output change");
  always @(posedge clk_ref or negedge clk_ref) if (checking) check_outputs("clock edge");
  always @(posedge osc) if (checking) check_outputs("osc edge");
  always @(posedge done) done_rises = done_rises + 1;

  initial begin
    // reset with en unknown, no clock edge needed
    #100;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    check_outputs("reset applied");
    #2000;
    en = 1'b0;
    #3000;

    // full search
    en = 1'b1;
    #1300;
    rst_n = 1'b1;
    #125000;

    // enable dropped mid-search, then a full search
    #47000;
    en = 1'b0;
    #4000;
    en = 1'b1;
    #125000;

    // reset asserted mid-search
    #60000;
    rst_n = 1'b0;
    #1;
    check_outputs("reset reapplied");
    #5000;

    if (done_rises != 2)
      $display("done rose %0d times, expected 2 (the run did not cover both searches)", done_rises);
    $display("reset test: %0d output checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0 || done_rises != 2) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
