`timescale 1ns / 1ps

module oscillator_model (
  input  logic       enable,
  input  logic [5:0] code,
  input  real        base_hz,
  input  real        ratio,
  input  real        start_delay_ns,
  input  logic       dead,
  output logic       osc
);

  // frequency law
  function automatic real half_period_ns(input logic [5:0] value);
    return 0.5e9 / (base_hz * (ratio ** real'(value)));
  endfunction

  // restart after a low enable
  // The start delay runs in 1 ns steps and the run loop checks the flag at every
  // half period, so an enable that drops and rises again within either of them
  // still starts the oscillator afresh.
  logic interrupted;
  real  enabled_ns;

  always @(negedge enable) interrupted = 1'b1;

  initial osc = 1'b0;

  always begin
    osc = 1'b0;
    wait (enable === 1'b1);
    interrupted = 1'b0;
    enabled_ns = 0.0;
    while (enabled_ns < start_delay_ns && !interrupted) begin
      #1;
      enabled_ns = enabled_ns + 1.0;
    end
    while (!interrupted && dead !== 1'b1) begin
      osc = 1'b1;
      #(half_period_ns(code));
      osc = 1'b0;
      #(half_period_ns(code));
    end
    if (!interrupted) wait (interrupted);
  end

endmodule
