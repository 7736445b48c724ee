// pico-doubler model testbench

`timescale 1ps / 1fs

module pico_doubler_model_tb;

  localparam int STEPS = 32;
  localparam real CARRIER = 10e6;
  localparam real HALF = 0.5e12 / (CARRIER * STEPS);
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vpk = 0.0;
  real iload = 0.0;
  logic [2:0] code = 3'd0;
  logic range_hi = 1'b0;
  real vout;
  logic ready;
  string cases;
  int checks = 0;
  int failures = 0;

  pico_doubler_model #(.CARRIER(CARRIER), .STEPS(STEPS)) dut (
    .clk(clk), .rst_n(rst_n), .vpk(vpk), .iload(iload), .code(code), .range_hi(range_hi),
    .vout(vout), .ready(ready)
  );

  always #(HALF) clk = ~clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // Every output known once out of reset
  always @(negedge clk)
    if (rst_n && ($isunknown(ready) || vout != vout)) begin
      failures++;
      $display("FAIL: unknown output at %t: ready %b, vout %g", $time, ready, vout);
    end

  function automatic real bessel_i0(input real x);
    real term, sum;
    term = 1.0;
    sum = 1.0;
    for (int k = 1; k < 60; k++) begin
      term = term * (x / 2.0) * (x / 2.0) / (k * k);
      sum += term;
    end
    return sum;
  endfunction

  // Output of eight equal diodes with no droop: 8 n phi_t (ln I0(V_P / n phi_t) - ln(1 + I_L / I_S))
  function automatic real sine_law(input real i_sat, input real ideality, input real temp_c, input real peak,
                                   input real load);
    real swing;
    swing = ideality * BOLTZMANN * (temp_c + 273.15) / CHARGE;
    return 8.0 * swing * ($ln(bessel_i0(peak / swing)) - $ln(1.0 + load / i_sat));
  endfunction

  task automatic restart(input string file);
    rst_n = 1'b0;
    dut.load_parameters({cases, "/", file});
    @(negedge clk);
    @(negedge clk);
    check(ready === 1'b0, {file, ": READY low in reset"});
    rst_n = 1'b1;
  endtask

  task automatic mean_over(input int count, output real mean);
    mean = 0.0;
    repeat (count) begin
      @(dut.cycles);
      mean += dut.vout_cycle / count;
    end
  endtask

  // Known answers of the sine law
  task automatic known_answer(input int set, input bit hi, input real i_sat, input real ideality, input real peak,
                              input real load);
    real expected, found;
    restart("equal_diodes.txt");
    code = set[2:0];
    range_hi = hi;
    vpk = peak;
    iload = load;
    expected = sine_law(i_sat, ideality, 27.0, peak, load);
    dut.preset(expected);
    repeat (200) @(dut.cycles);
    mean_over(50, found);
    $display("sine law: code %0d range %0d, %.4f V expected, %.4f V from the model", set, hi, expected, found);
    check(found - expected < 1e-3 && expected - found < 1e-3, $sformatf("code %0d range %0d off by %.2f mV", set, hi,
                                                                         (found - expected) * 1e3));
  endtask

  // READY on a slow carrier ramp, up and back down
  task automatic hysteresis();
    int rises, falls, span;
    bit was;
    real lowest_high, highest_low, rise_at, fall_at;
    restart("ladder.txt");
    code = 3'd0;
    range_hi = 1'b0;
    iload = 1e-6;
    rises = 0;
    falls = 0;
    was = 1'b0;
    span = 1500;
    for (int step = 0; step <= 2 * span * STEPS; step++) begin
      vpk = 0.2 * (step <= span * STEPS ? step : 2 * span * STEPS - step) / (span * STEPS);
      @(negedge clk);
      if (vout >= dut.rise) check(ready === 1'b1, $sformatf("READY low at %.4f V, above the rise", vout));
      if (vout < dut.fall) check(ready === 1'b0, $sformatf("READY high at %.4f V, below the fall", vout));
      if (ready && !was) begin
        rises++;
        rise_at = vout;
      end
      if (!ready && was) begin
        falls++;
        fall_at = vout;
      end
      was = ready;
    end
    $display("hysteresis: READY rose once at %.4f V and fell at %.4f V (%0d and %0d edges)", rise_at, fall_at, rises,
             falls);
    check(rises == 1 && falls == 1, $sformatf("%0d rises and %0d falls on one ramp", rises, falls));
    check(rise_at - dut.rise < 2e-3 && rise_at >= dut.rise, "READY rose away from its threshold");
    check(dut.fall - fall_at < 2e-3 && fall_at < dut.fall, "READY fell away from its threshold");
  endtask

  // Start from an empty output, then the same settled level as a warm start
  task automatic empty_start();
    real from_empty, warm;
    longint asserted;
    restart("ladder.txt");
    code = 3'd0;
    range_hi = 1'b0;
    vpk = 0.2;
    iload = 1e-6;
    asserted = -1;
    check(vout == 0.0, "the output does not start empty");
    repeat (1500) begin
      @(dut.cycles);
      if (ready && asserted < 0) begin
        asserted = dut.cycles;
        check(dut.vout_cycle > dut.fall, $sformatf("READY asserted with the output at %.4f V", dut.vout_cycle));
      end
    end
    mean_over(100, from_empty);
    restart("ladder.txt");
    dut.preset(from_empty + 0.05);
    repeat (1400) @(dut.cycles);
    mean_over(100, warm);
    $display("empty start: READY after %.2f us, %.4f V from empty against %.4f V from above", asserted / CARRIER * 1e6,
             from_empty, warm);
    check(asserted > 0, "READY never asserted after an empty start");
    check(from_empty - warm < 1e-3 && warm - from_empty < 1e-3, "the empty start settles elsewhere");
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "testbench: give +cases=DIRECTORY");
    known_answer(0, 1'b0, 8e-6, 2.0, 0.2, 1e-6);
    known_answer(1, 1'b0, 0.5e-6, 1.3, 0.2, 1e-6);
    known_answer(2, 1'b0, 30e-6, 3.0, 0.2, 1e-6);
    known_answer(3, 1'b1, 2e-6, 1.6, 0.3, 10e-6);
    hysteresis();
    empty_start();
    $display("model testbench: %0d checks, %0d failures", checks, failures);
    if (failures == 0) $display("PASS");
    else $fatal(1, "model testbench failed");
    $finish;
  end

endmodule
