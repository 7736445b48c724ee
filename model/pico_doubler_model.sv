// pico-doubler real-number model

module pico_doubler_model #(
  parameter real CARRIER = 10e6,
  parameter int  STEPS = 32,
  parameter int  IDLE_POINTS = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vpk,
  input  real        iload,
  input  logic [2:0] code,
  input  logic       range_hi,
  output real        vout,
  output logic       ready
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real STEP = 1.0 / (CARRIER * STEPS);
  localparam int  DIODES = 8;

  // Parameters of one corner, read from a file
  real i_sat     [0:1][0:7][1:DIODES];
  real ideality  [0:1][0:7][1:DIODES];
  bit  measured  [0:1][0:7];
  real c_pump    [0:1][1:4];
  real c_stray   [0:1][1:4];
  real c_store   [1:3];
  real c_out;
  real temp_c;
  real rise;
  real fall;
  real idle_level   [0:IDLE_POINTS-1];
  real idle_current [0:IDLE_POINTS-1];
  int  idle_count;
  bit  loaded;

  // Ladder nodes: 0 ground, odd pump nodes a1 to a4, even stage nodes n1 to n3, 8 the output.
  // Diode d conducts from node d-1 to node d.
  real node [0:DIODES];
  real v_rf;
  int  phase;

  // Figures of the last whole carrier cycle
  real sum_dc  [1:DIODES];
  real sum_cos [1:DIODES];
  real sum_sin [1:DIODES];
  real sum_out;
  real diode_dc   [1:DIODES];
  real diode_peak [1:DIODES];
  real vout_cycle;
  longint cycles;

  assign vout = node[DIODES];

  // Read the corner's parameters
  task automatic load_parameters(input string path);
    int fd, r, c, d;
    bit ok;
    string line, key;
    real a, b;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    idle_count = 0;
    temp_c = -1000.0;
    rise = -1.0;
    fall = -1.0;
    c_out = 0.0;
    for (int k = 1; k <= 3; k++) c_store[k] = 0.0;
    while ($fgets(line, fd)) begin
      if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#") continue;
      if (key == "temperature") ok = $sscanf(line, "%s %f", key, temp_c) == 2;
      else if (key == "rise") ok = $sscanf(line, "%s %f", key, rise) == 2;
      else if (key == "fall") ok = $sscanf(line, "%s %f", key, fall) == 2;
      else if (key == "output") ok = $sscanf(line, "%s %f", key, c_out) == 2 && c_out > 0;
      else if (key == "store") begin
        ok = $sscanf(line, "%s %d %f", key, d, a) == 3 && d >= 1 && d <= 3 && a > 0;
        if (ok) c_store[d] = a;
      end else if (key == "pump") begin
        ok = $sscanf(line, "%s %d %d %f %f", key, r, d, a, b) == 5 && r >= 0 && r <= 1 && d >= 1 && d <= 4
             && a > 0 && b >= 0;
        if (ok) begin
          c_pump[r][d] = a;
          c_stray[r][d] = b;
        end
      end else if (key == "diode") begin
        ok = $sscanf(line, "%s %d %d %d %f %f", key, r, c, d, a, b) == 6 && r >= 0 && r <= 1 && c >= 0 && c <= 7
             && d >= 1 && d <= DIODES && a > 0 && b > 0;
        if (ok) begin
          i_sat[r][c][d] = a;
          ideality[r][c][d] = b;
          measured[r][c] = 1;
        end
      end else if (key == "idle") begin
        ok = $sscanf(line, "%s %f %f", key, a, b) == 3 && idle_count < IDLE_POINTS
             && (idle_count == 0 || a > idle_level[idle_count - 1]);
        if (ok) begin
          idle_level[idle_count] = a;
          idle_current[idle_count] = b;
          idle_count++;
        end
      end else $fatal(1, "model: unknown line '%s' in %s", line, path);
      if (!ok) $fatal(1, "model: garbled line '%s' in %s", line, path);
    end
    $fclose(fd);
    if (temp_c < -273.0 || !(c_out > 0) || !(c_store[1] > 0 && c_store[2] > 0 && c_store[3] > 0))
      $fatal(1, "model: %s lacks the temperature, the output or a store capacitance", path);
    for (int r = 0; r <= 1; r++)
      for (int c = 0; c <= 7; c++)
        if (measured[r][c])
          for (int d = 1; d <= DIODES; d++)
            if (!(i_sat[r][c][d] > 0) || !(c_pump[r][(d + 1) / 2] > 0))
              $fatal(1, "model: %s lacks diode %0d or its pump at range %0d, code %0d", path, d, r, c);
    if (idle_count < 2) $fatal(1, "model: %s has fewer than two idle points", path);
    if (!(fall < rise)) $fatal(1, "model: READY falls at %g V, not below its rise at %g V", fall, rise);
    prepare();
    loaded = 1;
  endtask

  initial begin
    string path;
    loaded = 0;
    if ($value$plusargs("pico_doubler_params=%s", path)) load_parameters(path);
  end

  // Stage nodes at k/4 of an output level, pump nodes between them
  task automatic preset(input real level);
    for (int k = 1; k <= DIODES; k++) node[k] = level * k / DIODES;
  endtask

  // Per-step constants of each range and code
  real capacitance [0:1][1:DIODES];
  real coupling    [0:1][1:4];
  real swing       [0:1][0:7][1:DIODES];
  real decay       [0:1][0:7][1:DIODES];
  real share_anode [0:1][1:DIODES];
  real share_cathode [0:1][1:DIODES];
  real wave_sin [0:STEPS-1];
  real wave_cos [0:STEPS-1];

  task automatic prepare();
    real phi_t, reach;
    phi_t = BOLTZMANN * (temp_c + 273.15) / CHARGE;
    for (int p = 0; p < STEPS; p++) begin
      wave_sin[p] = $sin(2.0 * PI * p / STEPS);
      wave_cos[p] = $cos(2.0 * PI * p / STEPS);
    end
    for (int r = 0; r <= 1; r++) begin
      for (int k = 1; k <= 4; k++) begin
        capacitance[r][2 * k - 1] = c_pump[r][k] + c_stray[r][k];
        coupling[r][k] = c_pump[r][k] / (c_pump[r][k] + c_stray[r][k]);
        if (k < 4) capacitance[r][2 * k] = c_store[k];
      end
      capacitance[r][DIODES] = c_out;

      // A diode moves charge between its two nodes, so their series capacitance sets its pace
      for (int d = 1; d <= DIODES; d++) begin
        reach = 1.0 / capacitance[r][d] + (d > 1 ? 1.0 / capacitance[r][d - 1] : 0.0);
        share_anode[r][d] = d > 1 ? 1.0 / (reach * capacitance[r][d - 1]) : 0.0;
        share_cathode[r][d] = 1.0 / (reach * capacitance[r][d]);
        for (int c = 0; c <= 7; c++) begin
          swing[r][c][d] = ideality[r][c][d] * phi_t;
          decay[r][c][d] = $exp(-i_sat[r][c][d] * reach * STEP / swing[r][c][d]);
        end
      end
    end
  endtask

  // Diode law over one time step between its two node capacitances
  // With w = exp(-drop / (n phi_t)) the law dw/dt = rate (1 - w) integrates exactly, so a step
  // stays stable however far the carrier drives the diode forward.
  task automatic conduct(input int d, input bit hi);
    real opening, closing;
    opening = node[d - 1] - node[d];
    closing = -swing[hi][code][d] * $ln(1.0 - (1.0 - $exp(-opening / swing[hi][code][d])) * decay[hi][code][d]);
    node[d - 1] -= (opening - closing) * share_anode[hi][d];
    node[d] += (opening - closing) * share_cathode[hi][d];
  endtask

  // Load, limiter and detector current at the output
  task automatic draw();
    real level, current, slope;
    int i;
    level = node[DIODES];
    i = 0;
    while (i < idle_count - 2 && level > idle_level[i + 1]) i++;
    slope = (idle_current[i + 1] - idle_current[i]) / (idle_level[i + 1] - idle_level[i]);
    current = iload + idle_current[i] + slope * (level - idle_level[i]);
    if (slope < 0) slope = 0;
    node[DIODES] -= current * STEP / (c_out + STEP * slope);
    node[0] = 0.0;
  endtask

  // One time step
  always @(posedge clk) begin
    if (!rst_n) begin
      for (int k = 0; k <= DIODES; k++) node[k] = 0.0;
      for (int d = 1; d <= DIODES; d++) begin
        sum_dc[d] = 0.0; sum_cos[d] = 0.0; sum_sin[d] = 0.0;
        diode_dc[d] = 0.0; diode_peak[d] = 0.0;
      end
      sum_out = 0.0;
      vout_cycle = 0.0;
      cycles = 0;
      v_rf = 0.0;
      phase = 0;
      ready <= 1'b0;
    end else begin
      if (!loaded) $fatal(1, "model: no parameters; give +pico_doubler_params=FILE");
      if (!measured[range_hi][code]) $fatal(1, "model: no diode parameters for range %0d, code %0d", range_hi, code);

      // Carrier through the pump capacitors
      phase = (phase + 1) % STEPS;
      begin
        real next;
        next = vpk * wave_sin[phase];
        for (int k = 1; k <= 4; k++) node[2 * k - 1] += (next - v_rf) * coupling[range_hi][k];
        v_rf = next;
      end

      // Diodes, then the output's load
      for (int d = 1; d <= DIODES; d++) conduct(d, range_hi);
      draw();

      // READY with hysteresis
      if (!ready && node[DIODES] >= rise) ready <= 1'b1;
      else if (ready && node[DIODES] < fall) ready <= 1'b0;

      // Mean and fundamental of each diode's drop over a carrier cycle
      for (int d = 1; d <= DIODES; d++) begin
        real drop;
        drop = node[d - 1] - node[d];
        sum_dc[d] += drop;
        sum_cos[d] += drop * wave_cos[phase];
        sum_sin[d] += drop * wave_sin[phase];
      end
      sum_out += node[DIODES];
      if (phase == 0) begin
        for (int d = 1; d <= DIODES; d++) begin
          diode_dc[d] = sum_dc[d] / STEPS;
          diode_peak[d] = 2.0 * $sqrt(sum_cos[d] ** 2 + sum_sin[d] ** 2) / STEPS;
          sum_dc[d] = 0.0; sum_cos[d] = 0.0; sum_sin[d] = 0.0;
        end
        vout_cycle = sum_out / STEPS;
        sum_out = 0.0;
        cycles++;
      end
    end
  end

endmodule
