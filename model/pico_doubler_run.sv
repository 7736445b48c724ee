// Model run for the trim rule

`timescale 1ps / 1fs

module pico_doubler_run;

  parameter int STEPS = 32;
  localparam real CARRIER = 10e6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vpk, iload, start, tolerance;
  logic [2:0] code;
  logic range_hi;
  real vout;
  logic ready;
  int window, limit;

  pico_doubler_model #(.CARRIER(CARRIER), .STEPS(STEPS)) dut (
    .clk(clk), .rst_n(rst_n), .vpk(vpk), .iload(iload), .code(code), .range_hi(range_hi),
    .vout(vout), .ready(ready)
  );

  // Half a time step in ps
  localparam real HALF = 0.5e12 / (CARRIER * STEPS);
  always #(HALF) clk = ~clk;

  // First assertion of READY, in carrier cycles from the start
  real t_ready = -1.0;
  always @(posedge ready) if (t_ready < 0) t_ready = dut.cycles / CARRIER;

  function automatic real settings(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "run: give +%s=VALUE", name);
    return value;
  endfunction

  initial begin
    real previous, mean;
    int number, settled, done;
    vpk = settings("vpk");
    iload = settings("iload");
    start = settings("start");
    tolerance = settings("tolerance");
    number = int'(settings("code"));
    code = number[2:0];
    range_hi = settings("range") != 0;
    window = int'(settings("window"));
    limit = int'(settings("cycles"));

    // Empty, then preset to the start level
    @(negedge clk);
    rst_n = 1'b1;
    dut.preset(start);

    // Run by windows of cycles until the output moves less than the tolerance
    previous = start;
    settled = 0;
    done = 0;
    while (!settled && done < limit) begin
      mean = 0.0;
      repeat (window) begin
        @(dut.cycles);
        mean += dut.vout_cycle / window;
      end
      done += window;
      settled = (mean - previous < tolerance) && (previous - mean < tolerance);
      previous = mean;
    end

    $display("vout_model = %.6f", mean);
    $display("settled = %0d", settled);
    $display("cycles = %0d", done);
    $display("ready = %0d", ready);
    if (t_ready >= 0) $display("t_ready_us = %.4f", t_ready * 1e6);
    for (int d = 1; d <= 8; d++)
      $display("diode %0d dc %.6f peak %.6f", d, dut.diode_dc[d], dut.diode_peak[d]);
    for (int k = 1; k <= 8; k++)
      $display("node %0d %.6f", k, dut.node[k]);
    $finish;
  end

endmodule
