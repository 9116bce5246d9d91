// Write-pulse generator, real-number model

`timescale 1ns / 1fs

module pulsegen #(
  parameter string PARAMS = "model/params/tt.txt"
) (
  input  real        vdd,
  input  real        vddl,
  input  logic       trig,
  input  real        ibias,
  input  real        vstart,
  input  real        vstop,
  input  logic [6:0] idac,
  input  logic [7:0] cdac,
  input  logic [1:0] sel,
  output logic [3:0] site = 4'b0000,
  output logic       pulse_lv = 1'b0
);

  localparam int RANGES = 3;
  localparam int POINTS = 8;
  localparam int SLOPES = 3;
  localparam int STEPS = 400;

  // Parameters measured on the blocks at one corner
  real ramp_grid [POINTS];                 // RAMP levels of the current tables, V
  real bias_nominal [RANGES];              // unit bias of each range, A
  real bit_current [RANGES][7][POINTS];    // current of one bit into RAMP, A
  real zero_current [RANGES][POINTS];      // current into RAMP at code 0, A
  real cap_fixed;                          // RAMP capacitance outside the cdac, F
  real cap_zero;                           // cdac at code 0, F
  real cap_bit [8];                        // added by each cdac bit, F
  real cap_zero_resistance;                // series resistance of the cdac at code 0, ohm
  real cap_bit_resistance [8];             // series resistance of each bit's added capacitance, ohm
  real start_charge;                       // charge the opening precharge switch puts on RAMP, C
  real precharge_resistance;               // closed precharge switch, ohm
  real trip_shift [RANGES];                // upper trip point less VSTOP, V
  real comp_slope [RANGES][SLOPES];        // ramp slopes of the comparator table, V/s
  real comp_excess [RANGES][SLOPES];       // delay past the trip point, s
  real set_site;                           // TRIG to site rising, s
  real set_ramp;                           // TRIG to precharge open, s
  real reset_site;                         // comparator output to site falling, s
  real set_lv;                             // TRIG to PULSE_LV rising, s
  real reset_lv;                           // comparator output to PULSE_LV falling, s
  int  points_used;
  int  slopes_used;

  // Read the parameter file
  function automatic void load(input string path);
    int fd, a, b, c, got;
    logic [8*24-1:0] key;
    string line;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pulsegen model: cannot open %s", path);
    points_used = 0;
    slopes_used = 0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      got = $sscanf(line, "%s %d %d %d %g", key, a, b, c, value);
      if (got != 5) $fatal(1, "pulsegen model: unreadable line in %s: %s", path, line);
      case (key)
        "ramp_grid":    begin ramp_grid[a] = value; if (a + 1 > points_used) points_used = a + 1; end
        "bias_nominal": bias_nominal[a] = value;
        "bit_current":  bit_current[a][b][c] = value;
        "zero_current": zero_current[a][c] = value;
        "cap_fixed":    cap_fixed = value;
        "cap_zero":     cap_zero = value;
        "cap_bit":      cap_bit[a] = value;
        "cap_zero_resistance": cap_zero_resistance = value;
        "cap_bit_resistance":  cap_bit_resistance[a] = value;
        "start_charge": start_charge = value;
        "precharge_resistance": precharge_resistance = value;
        "trip_shift":   trip_shift[a] = value;
        "comp_slope":   begin comp_slope[a][b] = value; if (b + 1 > slopes_used) slopes_used = b + 1; end
        "comp_excess":  comp_excess[a][b] = value;
        "set_site":     set_site = value;
        "set_ramp":     set_ramp = value;
        "reset_site":   reset_site = value;
        "set_lv":       set_lv = value;
        "reset_lv":     reset_lv = value;
        default:        $fatal(1, "pulsegen model: unknown parameter %0s in %s", key, path);
      endcase
    end
    $fclose(fd);
    if (points_used < 2 || slopes_used < 1) $fatal(1, "pulsegen model: tables missing in %s", path);
  endfunction

  // Range from the unit bias
  function automatic int range_of(input real bias);
    if (bias > 1e-6) return 0;
    if (bias > 1e-8) return 1;
    return 2;
  endfunction

  // Current into RAMP at level v, linear between table points
  function automatic real ramp_current(input real v, input int range, input logic [6:0] code,
                                       input real bias);
    int j;
    real share, total;
    j = 0;
    while (j < points_used - 2 && v > ramp_grid[j + 1]) j++;
    share = (v - ramp_grid[j]) / (ramp_grid[j + 1] - ramp_grid[j]);
    total = (1 - share) * zero_current[range][j] + share * zero_current[range][j + 1];
    for (int k = 0; k < 7; k++)
      if (code[k])
        total += (bias / bias_nominal[range]) *
                 ((1 - share) * bit_current[range][k][j] + share * bit_current[range][k][j + 1]);
    return total;
  endfunction

  // Comparator delay past its trip point, linear in the logarithm of the slope
  function automatic real comp_delay(input int range, input real slope);
    int j;
    real share;
    if (slopes_used == 1 || slope <= comp_slope[range][0]) return comp_excess[range][0];
    if (slope >= comp_slope[range][slopes_used - 1]) return comp_excess[range][slopes_used - 1];
    j = 0;
    while (slope > comp_slope[range][j + 1]) j++;
    share = $ln(slope / comp_slope[range][j]) / $ln(comp_slope[range][j + 1] / comp_slope[range][j]);
    return (1 - share) * comp_excess[range][j] + share * comp_excess[range][j + 1];
  endfunction

  // Width equation: the ramp charge over the ramp current, then the fixed delays
  function automatic real ramp_cap(input logic [7:0] code_c);
    real cap;
    cap = cap_fixed + cap_zero;
    for (int k = 0; k < 8; k++)
      if (code_c[k]) cap += cap_bit[k];
    return cap;
  endfunction

  // Sum of R x C squared over the cdac branches; over the whole RAMP capacitance squared it is
  // the series resistance that the ramp current sees
  function automatic real series_rc2(input logic [7:0] code_c);
    real sum;
    sum = cap_zero_resistance * cap_zero * cap_zero;
    for (int k = 0; k < 8; k++)
      if (code_c[k]) sum += cap_bit_resistance[k] * cap_bit[k] * cap_bit[k];
    return sum;
  endfunction

  // RAMP steps up by the current times that resistance when the precharge switch opens and
  // stays that far ahead of the capacitors, so the charge stops short of the trip point by it
  function automatic real ramp_time(input int range, input logic [6:0] code_i,
                                    input logic [7:0] code_c, input real bias,
                                    input real v_start, input real v_stop);
    real cap, v_low, v_high, step, v, current, time_s;
    cap = ramp_cap(code_c);
    v_low  = v_start + ramp_current(v_start, range, code_i, bias) * precharge_resistance
           + start_charge / cap;
    v_high = v_stop + trip_shift[range];
    v_high -= ramp_current(v_high, range, code_i, bias) * series_rc2(code_c) / (cap * cap);
    step   = (v_high - v_low) / STEPS;
    time_s = 0;
    for (int n = 0; n < STEPS; n++) begin
      v = v_low + (n + 0.5) * step;
      current = ramp_current(v, range, code_i, bias);
      if (current <= 0) return -1;
      time_s += cap * step / current;
    end
    return time_s;
  endfunction

  function automatic real end_time(input logic [6:0] code_i, input logic [7:0] code_c,
                                   input real bias, input real v_start, input real v_stop);
    real ramp_s, slope;
    ramp_s = ramp_time(range_of(bias), code_i, code_c, bias, v_start, v_stop);
    if (ramp_s < 0) return -1;
    slope = ramp_current(v_stop + trip_shift[range_of(bias)], range_of(bias), code_i, bias) / ramp_cap(code_c);
    return set_ramp + ramp_s + comp_delay(range_of(bias), slope);
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path)) path = PARAMS;
    load(path);
  end

  // One pulse a rising edge of TRIG; an edge during a pulse is ignored, and current code 0
  // holds the latch reset as the circuit does
  logic running = 1'b0;
  always @(posedge trig) if (!running && idac != 7'd0) begin : pulse
    real ends;
    logic [1:0] chosen;
    running = 1'b1;
    chosen = sel;
    ends = end_time(idac, cdac, ibias, vstart, vstop);
    if (ends < 0) begin
      // no current into RAMP: the pulse never ends
      #(set_site * 1e9) site[chosen] = 1'b1;
      pulse_lv = 1'b1;
    end else begin
      fork
        begin #(set_site * 1e9) site[chosen] = 1'b1; #((ends + reset_site - set_site) * 1e9) site[chosen] = 1'b0; end
        begin #(set_lv * 1e9) pulse_lv = 1'b1; #((ends + reset_lv - set_lv) * 1e9) pulse_lv = 1'b0; end
      join
      running = 1'b0;
    end
  end

  // Width of one setting, for benches
  function automatic real width(input logic [6:0] code_i, input logic [7:0] code_c,
                                input real bias, input real v_start, input real v_stop);
    real ends;
    ends = end_time(code_i, code_c, bias, v_start, v_stop);
    return ends < 0 ? -1 : ends + reset_site - set_site;
  endfunction

endmodule
