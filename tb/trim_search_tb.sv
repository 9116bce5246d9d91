// Trim search testbench

`timescale 1ns / 1fs

module trim_search_tb;

  localparam logic [6:0] IDAC = 7'd127;
  localparam real IBIAS = 100e-9;
  localparam real VSTART = 0.8;
  localparam real VSTOP = 1.8;
  localparam real GOAL = 1.0e-6;
  localparam real HALF_PERIOD = 2.5;
  localparam int TARGET = 400;
  localparam int TIMEOUT_BITS = 14;
  localparam real TIMEOUT_NS = (1 << TIMEOUT_BITS) * 2 * HALF_PERIOD;
  localparam int PERIOD_LIMIT = 40;
  localparam real GOLDEN = 0.6180339887498949;

  // Drive the generator and the logic
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic trig = 1'b0;
  logic [7:0] cdac;
  logic busy;
  logic done;
  logic error;
  logic pulse_lv;
  logic pulse_in;
  logic [6:0] idac_code = IDAC;
  logic [3:0] site;
  real vdd = 3.3;
  real vddl = 1.2;
  real ibias = IBIAS;
  real vstart = VSTART;
  real vstop = VSTOP;

  always #(HALF_PERIOD) clk = ~clk;

  // PULSE_LV, or pulses made here in its place
  bit   made_on = 1'b0;
  logic made = 1'b0;

  assign pulse_in = made_on ? made : pulse_lv;

  pulsegen plant (
    .vdd(vdd), .vddl(vddl), .trig(trig), .ibias(ibias), .vstart(vstart), .vstop(vstop),
    .idac(idac_code), .cdac(cdac), .sel(2'd0), .site(site), .pulse_lv(pulse_lv)
  );

  trim_search #(.TARGET(TARGET), .TIMEOUT_BITS(TIMEOUT_BITS)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .pulse(pulse_in),
    .cdac(cdac), .busy(busy), .done(done), .error(error)
  );

  // Read the plant files
  string plant_files[$];

  task automatic read_plants();
    string list;
    int first;
    if (!$value$plusargs("plants=%s", list)) $fatal(1, "trim_search_tb: no +plants=FILE,FILE list");
    first = 0;
    for (int i = 0; i <= list.len(); i++)
      if (i == list.len() || list[i] == 8'h2c) begin
        if (i > first) plant_files.push_back(list.substr(first, i - 1));
        first = i + 1;
      end
    if (plant_files.size() == 0) $fatal(1, "trim_search_tb: empty plant list");
    foreach (plant_files[i]) $display("plant%0d: %0s", i, plant_files[i]);
  endtask

  // Count the failures
  int failures = 0;
  int case_failures;
  int worst_error = 0;
  int cases = 0;
  string case_name;
  string misses = "";

  task automatic fail(input string what);
    failures++;
    case_failures++;
    $display("  %0s: failed at %0.3f ns: %0s", case_name, $realtime, what);
  endtask

  // Make the triggers
  localparam real LOCKED = 2000.0;
  localparam real OFFSET = 2003.7;
  real trig_period;
  int  restart_trigger = 0;
  real trig_first;
  bit  trig_scatter;
  int  trig_edges;

  task automatic run_triggers();
    realtime next;
    for (int n = 0; ; n++) begin
      next = trig_first + n * trig_period;

      // Move a scattered trigger by a golden-ratio share of a clock period, so that its phase
      // never repeats
      if (trig_scatter) next += 5.0 * (n * GOLDEN - $floor(n * GOLDEN));
      #(next - $realtime);
      trig = 1'b1;
      trig_edges++;
      #20 trig = 1'b0;
    end
  endtask

  // Record when each pulse was triggered and how long it was
  realtime trig_time;
  realtime pending_trig;
  realtime pending_rise;
  bit pulse_seen;
  realtime used_trig;
  real used_width;

  always @(posedge trig) trig_time = $realtime;

  always @(posedge pulse_in) begin
    pending_trig = trig_time;
    pending_rise = $realtime;
  end

  always @(negedge pulse_in) begin
    used_trig = pending_trig;
    used_width = $realtime - pending_rise;
    pulse_seen = 1'b1;
  end

  // Watch every clock edge for code changes and the handshake
  bit watching = 1'b0;
  logic [7:0] trial;
  realtime code_time;
  logic [7:0] code_before;
  logic busy_before;
  logic done_before;
  logic error_before;
  logic start_before;
  logic pulse_before;
  realtime edge_time;
  bit timeout_expected = 1'b0;
  int timeouts = 0;

  task automatic check_decision(input logic [7:0] old_code, input logic [7:0] new_code,
                                input bit last);
    logic [7:0] kept_code;
    logic [7:0] dropped_code;
    bit kept;
    kept_code = old_code;
    dropped_code = old_code & ~trial;
    if (!last) begin
      kept_code |= trial >> 1;
      dropped_code |= trial >> 1;
    end
    if (new_code === kept_code) kept = 1'b1;
    else if (new_code === dropped_code) kept = 1'b0;
    else begin
      fail($sformatf("code stepped from %0d to %0d at trial bit %0d", old_code, new_code, trial));
      return;
    end

    // Check the pulse behind the decision. A count of at most TARGET keeps the bit, and a pulse
    // between TARGET and TARGET + 1 half periods may go either way.
    if (!pulse_seen || used_trig <= code_time)
      fail($sformatf("decision on bit %0d from a pulse that began before the code change", trial));
    else if (kept && used_width >= TARGET * HALF_PERIOD + HALF_PERIOD + 0.05)
      fail($sformatf("bit %0d kept after a %0.3f ns pulse", trial, used_width));
    else if (!kept && used_width <= TARGET * HALF_PERIOD - 0.05)
      fail($sformatf("bit %0d dropped after a %0.3f ns pulse", trial, used_width));
  endtask

  always @(posedge clk) if (watching) begin
    edge_time = $realtime;
    code_before = cdac;
    busy_before = busy;
    done_before = done;
    error_before = error;
    start_before = start;
    pulse_before = pulse_in;
    #1;

    // Check that start loads code 128 from any state
    if (start_before === 1'b1) begin
      if (cdac !== 8'h80 || busy !== 1'b1 || done !== 1'b0 || error !== 1'b0)
        fail($sformatf("start gave code %0d, busy %b, done %b, error %b", cdac, busy, done, error));
      trial = 8'h80;
      code_time = edge_time;
      pulse_seen = 1'b0;
    end else if (busy_before && error === 1'b1) begin

      // Check a time-out: only where no whole pulse came, one time-out after the last change
      timeouts++;
      if (!timeout_expected) fail($sformatf("time-out at trial bit %0d", trial));
      if (edge_time - code_time < TIMEOUT_NS - 2 * HALF_PERIOD || edge_time - code_time > TIMEOUT_NS + 2 * HALF_PERIOD)
        fail($sformatf("time-out %0.1f ns after the last code change", edge_time - code_time));
      if (cdac !== code_before) fail($sformatf("code changed from %0d to %0d at the time-out", code_before, cdac));
    end else if (busy_before && (cdac !== code_before || done !== done_before || busy !== 1'b1)) begin
      if (pulse_before) fail($sformatf("code changed from %0d to %0d during a pulse", code_before, cdac));
      if (trial == 8'h00)
        fail("decision after the last bit");
      else if (done && trial != 8'h01)
        fail($sformatf("done at trial bit %0d", trial));
      else if (!done && trial == 8'h01)
        fail("no done after the last bit");
      else
        check_decision(code_before, cdac, done);
      trial >>= 1;
      code_time = edge_time;
    end else if (!busy_before && cdac !== code_before)
      fail($sformatf("code changed from %0d to %0d while idle", code_before, cdac));

    // Check the handshake
    if (busy !== 1'b0 && busy !== 1'b1) fail("busy unknown");
    if (done !== 1'b0 && done !== 1'b1) fail("done unknown");
    if (error !== 1'b0 && error !== 1'b1) fail("error unknown");
    if (busy && (done || error)) fail("busy asserted with done or error");
    if (done && error) fail("done and error both asserted");
    if (busy_before && !busy && !done && !error) fail("busy fell without done or error");
    if (done && !done_before && !(busy_before && !busy)) fail("done rose without busy falling");
    if (error && !error_before && !(busy_before && !busy)) fail("error rose without busy falling");
    if ((done_before && !done || error_before && !error) && !start_before)
      fail("done or error fell without a start");
  end

  // Set up the plant
  real widths [256];
  string table_key = "";
  int table_best;

  task automatic spread_bits(input real sigma, input int seed);
    int state;
    real z;
    state = seed;
    for (int k = 0; k < 8; k++) begin
      z = $dist_normal(state, 0, 1000000) / 1.0e6;
      plant.cap_bit[k] = plant.cap_bit[k] * (1.0 + sigma * z / $sqrt(1 << k));
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic real width_of(input int code);
    return plant.width(IDAC, code[7:0], IBIAS, VSTART, VSTOP);
  endfunction

  // Move one capacitance until a code has the wanted width
  real loaded_bits [8];

  function automatic void set_knob(input bit bits, input real value);
    if (bits)
      for (int k = 0; k < 8; k++) plant.cap_bit[k] = loaded_bits[k] * value;
    else
      plant.cap_fixed = value;
  endfunction

  function automatic bit adjust(input int code, input real goal, input bit bits, input real start);
    real value, now_width, slope, nudge;
    value = start;
    nudge = bits ? 1e-4 : 1e-14;
    set_knob(bits, value);
    now_width = width_of(code);
    for (int i = 0; i < 8 && value >= 0 && magnitude(now_width - goal) > 1e-13; i++) begin
      set_knob(bits, value + nudge);
      slope = (width_of(code) - now_width) / nudge;
      value += (goal - now_width) / slope;
      set_knob(bits, value);
      now_width = width_of(code);
    end
    return value >= 0 && magnitude(now_width - goal) <= 1e-12;
  endfunction

  // Place the code with cap_fixed, or where that would go negative, with a common bit scale
  task automatic place(input int code, input real offset_ns);
    real goal;
    real loaded_fixed;
    goal = GOAL + offset_ns * 1e-9;
    for (int k = 0; k < 8; k++) loaded_bits[k] = plant.cap_bit[k];
    loaded_fixed = plant.cap_fixed;
    if (adjust(code, goal, 1'b0, loaded_fixed)) return;
    plant.cap_fixed = loaded_fixed;
    if (!adjust(code, goal, 1'b1, 1.0))
      $fatal(1, "trim_search_tb: %0s cannot place code %0d", case_name, code);
  endtask

  function automatic int best_code();
    int best;
    best = 0;
    for (int code = 0; code < 256; code++) begin
      widths[code] = width_of(code);
      if (widths[code] <= 0) $fatal(1, "trim_search_tb: %0s has no width at code %0d", case_name, code);
      if (magnitude(widths[code] - GOAL) < magnitude(widths[best] - GOAL)) best = code;
    end
    return best;
  endfunction

  // Wait for the end of a pulse, at most one time-out, so that a stuck plant fails the case
  task automatic wait_pulse_low();
    fork
      wait (pulse_in !== 1'b1);
      #(TIMEOUT_NS) fail("PULSE_LV stuck high");
    join_any
    disable fork;
  endtask

  // Run one search on one plant. The trigger phase is taken after a rising clock edge, and a
  // negative phase places the PULSE_LV rising edge that far after a rising clock edge instead.
  task automatic run_case(input string name, input int plant_index, input real period,
                          input real phase, input bit scatter, input real sigma, input int seed,
                          input real bit_scale, input int place_code, input real place_offset,
                          input real start_delay, input bit reset_first);
    int best;
    int found;
    int distance;
    int periods;
    bit restarted;
    realtime grid;
    string key;

    case_name = name;
    case_failures = 0;
    cases++;
    if (plant_index >= plant_files.size())
      $fatal(1, "trim_search_tb: %0s needs plant file %0d", name, plant_index);

    // Reset if asked
    wait_pulse_low();
    if (reset_first) begin
      @(negedge clk);
      watching = 1'b0;
      rst_n = 1'b0;
      repeat (3) @(negedge clk);
      rst_n = 1'b1;
      @(negedge clk);
      if (busy !== 1'b0 || done !== 1'b0 || error !== 1'b0 || cdac !== 8'h00)
        fail($sformatf("busy %b, done %b, error %b, code %0d after reset", busy, done, error, cdac));
      watching = 1'b1;
    end

    // Load the plant and find its best code
    key = $sformatf("%0d %g %0d %g %0d %g", plant_index, sigma, seed, bit_scale, place_code,
                    place_offset);
    if (key != table_key) begin
      plant.load(plant_files[plant_index]);
      for (int k = 0; k < 8; k++) plant.cap_bit[k] = plant.cap_bit[k] * bit_scale;
      if (sigma > 0) spread_bits(sigma, seed);
      if (place_code >= 0) place(place_code, place_offset);
      table_best = best_code();
      table_key = key;
    end
    best = table_best;

    // Start the triggers, then the search
    if (phase < 0) phase = -phase - plant.set_lv * 1e9;
    phase -= 5.0 * $floor(phase / 5.0);
    grid = 5.0 * $ceil(($realtime + 100.0) / 5.0) + HALF_PERIOD;
    trig_first = grid + phase;
    trig_period = period;
    trig_scatter = scatter;
    trig_edges = 0;
    found = -1;
    periods = 0;
    restarted = 1'b0;
    fork
      run_triggers();
      begin
        wait (trig_edges == 1);
        #(start_delay) start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        trig_edges = 0;
        if (busy !== 1'b1 || done !== 1'b0) fail($sformatf("start gave busy %b, done %b", busy, done));
        while (done !== 1'b1 && trig_edges <= PERIOD_LIMIT) begin
          @(posedge clk);

          // Start again in the middle of a pulse if asked
          if (restart_trigger > 0 && !restarted && trig_edges == restart_trigger && pulse_in === 1'b1) begin
            #100 start = 1'b1;
            @(posedge clk);
            #1 start = 1'b0;
            restarted = 1'b1;
            trig_edges = 0;
          end
        end
        periods = trig_edges;
        if (done === 1'b1) begin
          found = cdac;
          repeat (2) @(posedge trig);
          #100 wait_pulse_low();
          if (cdac !== found || done !== 1'b1) fail($sformatf("code %0d, done %b after the search", cdac, done));
        end else
          fail($sformatf("no done within %0d trigger periods", PERIOD_LIMIT));
      end
    join_any
    disable fork;
    trig = 1'b0;

    // Score the case
    if (restart_trigger > 0 && !restarted) fail("no pulse to restart in");
    if (found < 0) distance = 255;
    else distance = found > best ? found - best : best - found;
    if (distance > 1) fail($sformatf("code %0d is %0d codes from the best", found, distance));
    if (distance > worst_error) worst_error = distance;
    if (case_failures > 0) misses = {misses, " ", name};
    $display("case %0s: found %0d (%0.3f ns) best %0d (%0.3f ns) error %0d, %0d triggers, %0s",
             name, found, found < 0 ? 0.0 : widths[found] * 1e9, best, widths[best] * 1e9,
             distance, periods, case_failures > 0 ? "miss" : "pass");
  endtask

  // Start a search that sees no whole pulse: PULSE_LV stuck high from the first trial, or no
  // pulse because the current code is 0 or TRIG has stopped. It must end in one time-out with
  // the error output, and a second start must be obeyed.
  int lv_rises = 0;

  always @(posedge pulse_lv) lv_rises++;

  // Open a case whose pulse the bench makes itself, once PULSE_LV is low
  task automatic begin_plant_case(input string name, input bit pulse_made_here);
    case_name = name;
    case_failures = 0;
    cases++;
    wait_pulse_low();
    made = 1'b0;
    made_on = pulse_made_here;
  endtask

  task automatic run_timeout_case(input string name, input string how);
    int rises;
    realtime started;
    realtime ended;

    begin_plant_case(name, how == "stuck");
    if (how == "idac0") idac_code = 7'd0;
    timeout_expected = 1'b1;
    trig_first = 5.0 * $ceil(($realtime + 100.0) / 5.0) + HALF_PERIOD + 1.3;
    trig_period = LOCKED;
    trig_scatter = 1'b0;
    trig_edges = 0;
    rises = lv_rises;
    if (how != "trig_stopped")
      fork
        run_triggers();
      join_none
    #400 @(negedge clk) start = 1'b1;
    @(posedge clk);
    started = $realtime;
    #1 start = 1'b0;
    if (how == "stuck") #200 made = 1'b1;
    while (busy === 1'b1 && $realtime - started < 1.5 * TIMEOUT_NS) @(posedge clk);
    #1 ended = $realtime - started;
    if (busy !== 1'b0 || error !== 1'b1 || done !== 1'b0)
      fail($sformatf("busy %b, error %b, done %b %0.1f ns after the start", busy, error, done,
                     $realtime - started));
    if (how == "idac0" && lv_rises != rises)
      fail($sformatf("%0d pulses at current code 0", lv_rises - rises));

    // Start again, still with no pulse
    #100 @(negedge clk) start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    if (busy !== 1'b1 || error !== 1'b0)
      fail($sformatf("start after the time-out gave busy %b, error %b", busy, error));
    repeat (20) @(posedge clk);
    disable fork;
    trig = 1'b0;
    made_on = 1'b0;
    made = 1'b0;
    idac_code = IDAC;
    timeout_expected = 1'b0;
    if (case_failures > 0) misses = {misses, " ", name};
    $display("case %0s: busy fell %0.3f us after the start, %0s", name, ended * 1e-3,
             case_failures > 0 ? "miss" : "pass");
  endtask

  // Give every trial a 1 ns runt across a falling clock edge, seen by that synchroniser
  // alone, and then a pulse of exactly TARGET half periods. Every bit must be kept.
  task automatic run_runt_case(input string name);
    logic [7:0] code_then;
    int found;

    begin_plant_case(name, 1'b1);
    @(negedge clk) start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    for (int b = 0; b < 8 && case_failures == 0; b++) begin
      code_then = cdac;
      repeat (10) @(posedge clk);
      #(HALF_PERIOD - 0.5) trig_time = $realtime;
      made = 1'b1;
      #1 made = 1'b0;
      repeat (8) @(posedge clk);
      #1.3 trig_time = $realtime;
      made = 1'b1;
      #(TARGET * HALF_PERIOD) made = 1'b0;
      fork
        wait (cdac !== code_then || done === 1'b1);
        #200 fail($sformatf("no decision on trial bit %0d", 8'h80 >> b));
      join_any
      disable fork;
    end
    found = done === 1'b1 ? cdac : -1;
    if (found != 255) fail($sformatf("code %0d after pulses of exactly %0d half periods", found, TARGET));
    if (found >= 0 && 255 - found > worst_error) worst_error = 255 - found;
    if (found < 0) worst_error = 255;
    made_on = 1'b0;
    if (case_failures > 0) misses = {misses, " ", name};
    $display("case %0s: found %0d, best 255, %0s", name, found, case_failures > 0 ? "miss" : "pass");
  endtask


  // End a run that would otherwise not finish
  localparam real RUN_LIMIT_NS = 5.0e6;

  initial begin
    #(RUN_LIMIT_NS);
    $fatal(1, "trim_search_tb: still running after %0.1f ms", RUN_LIMIT_NS * 1e-6);
  end

  // Run every case
  initial begin
    int last;
    read_plants();
    #20 rst_n = 1'b1;
    @(posedge clk);
    #1;
    if (busy !== 1'b0 || done !== 1'b0 || error !== 1'b0) begin
      case_name = "reset";
      fail($sformatf("busy %b, done %b, error %b after reset", busy, done, error));
    end
    watching = 1'b1;

    // Run each plant with locked, offset and scattered triggers
    //                                           plant period  phase scatter sigma seed scale place offset start  reset
    for (int p = 0; p < plant_files.size(); p++) begin
      run_case($sformatf("plant%0d_locked", p),  p,    LOCKED,  1.3,  0,  0.0,    0,  1.0,   -1,  0.0,  400.0, 0);
      run_case($sformatf("plant%0d_offset", p),  p,    OFFSET,  0.35, 0,  0.0,    0,  1.0,   -1,  0.0, 1500.0, 0);
      run_case($sformatf("plant%0d_scatter", p), p,    LOCKED,  0.37, 1,  0.0,    0,  1.0,   -1,  0.0,  700.0, 0);
    end

    // Place code 150 just past the count of both edges, its pulse rising just after an edge
    last = plant_files.size() - 1;
    run_case("plant0_band",                      0,    LOCKED, -0.3,  0,  0.0,    0,  1.0,  150,  3.6,  400.0, 0);
    if (last > 0)
      run_case($sformatf("plant%0d_band", last), last, LOCKED, -0.3,  0,  0.0,    0,  1.0,  150,  3.6,  400.0, 0);

    // Spread the bit weights
    run_case("spread1_offset",                   0,    OFFSET,  1.15, 0,  0.01,   2,  1.0,   -1,  0.0,  400.0, 0);
    run_case("spread2_scatter",                  0,    LOCKED,  0.37, 1,  0.01,   3,  1.0,   -1,  0.0,  400.0, 0);
    run_case("spread3_locked",                   0,    2500.0,  0.6,  0,  0.005,  4,  1.0,   -1,  0.0, 1200.0, 0);

    // Put the best code at the ends of the search and at the top bit
    run_case("top_short",                        0,    OFFSET,  0.35, 0,  0.0,    0,  1.0,  255, -30.0, 400.0, 0);
    run_case("msb_below",                        0,    LOCKED,  2.9,  0,  0.0,    0,  1.0,  127, -0.5,  400.0, 0);
    run_case("msb_above",                        0,    LOCKED,  0.37, 1,  0.0,    0,  1.0,  128,  0.5,  400.0, 0);
    run_case("msb_above_spread",                 0,    LOCKED,  0.8,  0,  0.01,  11,  1.0,  128,  0.3,  400.0, 0);
    run_case("low_3",                            0,    OFFSET,  0.35, 0,  0.0,    0,  1.0,    3,  0.5,  400.0, 0);
    run_case("low_0",                            0,    LOCKED,  1.3,  0,  0.0,    0,  1.0,    0,  8.0,  400.0, 0);

    // Load code 128 1 ns after a trigger, so the pulse of the old code rises after the change
    run_case("start_at_trigger",                 0,    LOCKED,  4.0,  0,  0.0,    0,  1.0,  100,  0.0,    0.5, 1);

    // Repeat that from a long pulse. This needs the high code that top_255 leaves behind.
    run_case("top_255",                          0,    LOCKED,  1.3,  0,  0.0,    0,  1.0,  255, -1.0,  400.0, 0);
    run_case("start_at_trigger_long",            0,    LOCKED,  4.0,  0,  0.0,    0,  1.0,  160,  0.0,    0.5, 0);

    // Start again during the pulse of the fourth trial
    restart_trigger = 7;
    run_case("restart_in_pulse",                 0,    OFFSET,  0.35, 0,  0.0,    0,  1.0,   -1,  0.0,  400.0, 0);
    restart_trigger = 0;

    // Search with no whole pulse, then run a normal search on the same plant
    run_timeout_case("stuck_high", "stuck");
    run_case("after_stuck_high",                 0,    LOCKED,  1.3,  0,  0.0,    0,  1.0,   -1,  0.0,  400.0, 0);
    run_timeout_case("current_code_0", "idac0");
    run_case("after_current_code_0",             0,    LOCKED,  1.3,  0,  0.0,    0,  1.0,   -1,  0.0,  400.0, 0);
    run_timeout_case("trig_stopped", "trig_stopped");

    // Runts on the falling-edge synchroniser alone
    run_runt_case("falling_edge_runts");

    // Print the figures
    if (misses == "") misses = " none";
    $display("cases: %0d, misses:%0s", cases, misses);
    $display("failures = %0d", failures);
    $display("code_error = %0d", worst_error);
    $finish;
  end

endmodule
