// Reset test of the trim search

`timescale 1ns / 1ps

module reset_test;

  localparam real HALF_PERIOD = 2.5;
  localparam int SEARCH_CYCLES = 5000;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       pulse;
  logic [7:0] cdac;
  logic       busy;
  logic       done;
  logic       error;

  trim_search dut (
    .clk(clk),
    .rst_n(rst_n),
    .start(start),
    .pulse(pulse),
    .cdac(cdac),
    .busy(busy),
    .done(done),
    .error(error)
  );

  // Clock on a fixed 2.5 ns grid, toggled only while running
  logic clock_on = 1'b0;

  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  // Trigger pulses, 800 ns high in every microsecond
  logic pulses_on = 1'b0;

  always begin
    wait (pulses_on);
    pulse = 1'b1;
    #800;
    if (pulses_on) pulse = 1'b0;
    #200;
  end

  // Output checks
  int unknown_bits = 0;
  int checks = 0;
  int phase_unknown = 0;
  int phase_checks = 0;
  logic watch = 1'b0;

  task automatic check_outputs();
    logic [10:0] outputs;
    int count;
    outputs = {cdac, busy, done, error};
    count = 0;
    for (int i = 0; i < 11; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    if (count > 0)
      $display("  %0.1f ns: %0d unknown output bits (cdac %b, busy %b, done %b, error %b)",
               $realtime, count, cdac, busy, done, error);
    unknown_bits += count;
    phase_unknown += count;
    checks++;
    phase_checks++;
  endtask

  always @(clk)
    if (watch) begin
      #1;
      check_outputs();
    end

  task automatic begin_phase(input string name);
    $display("%s", name);
    phase_unknown = 0;
    phase_checks = 0;
  endtask

  task automatic end_phase();
    $display("  %0d unknown output bits in %0d checks", phase_unknown, phase_checks);
  endtask

  // Release the reset with known inputs, then watch it run idle
  task automatic release_reset();
    start = 1'b0;
    pulse = 1'b0;
    #(4 * HALF_PERIOD);
    #1 rst_n = 1'b1;
    repeat (40) @(posedge clk);
  endtask

  // Start a search and let it run on the trigger pulses
  task automatic run_search(input int cycles);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    pulses_on = 1'b1;
    repeat (cycles) begin
      @(posedge clk);
      if (done) break;
    end
  endtask

  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    start = 1'bx;
    pulse = 1'bx;
    $display("inputs and state unknown");
    #10;

    // Reset with every other input unknown
    begin_phase("reset with the clock unknown");
    rst_n = 1'b0;
    #1 check_outputs();
    end_phase();

    begin_phase("reset with the clock stopped low");
    #4 clk = 1'b0;
    #5 check_outputs();
    end_phase();

    begin_phase("reset with the clock stopped high");
    #4 clk = 1'b1;
    #5 check_outputs();
    end_phase();

    begin_phase("reset with the clock running, start and pulse unknown");
    watch = 1'b1;
    clock_on = 1'b1;
    repeat (8) @(posedge clk);
    end_phase();

    begin_phase("reset with the clock running, start and pulse switching");
    for (int i = 0; i < 12; i++) begin
      @(negedge clk);
      start = (i % 3 == 0) ? 1'bx : i[0];
      pulse = (i % 4 == 1) ? 1'bx : i[1];
    end
    end_phase();

    begin_phase("release with known inputs");
    release_reset();
    end_phase();

    begin_phase("search after the release");
    run_search(SEARCH_CYCLES);
    if (done) $display("  search done, code %b", cdac);
    else      $display("  search still running, code %b", cdac);
    pulses_on = 1'b0;
    pulse = 1'b0;
    repeat (20) @(posedge clk);
    end_phase();

    // Reset in the middle of a search
    begin_phase("reset during a search with the clock running");
    run_search(1200);
    $display("  busy %b, code %b", busy, cdac);
    pulses_on = 1'b0;
    #1 rst_n = 1'b0;
    start = 1'bx;
    pulse = 1'bx;
    #0.5 check_outputs();
    repeat (8) @(posedge clk);
    release_reset();
    end_phase();

    begin_phase("reset during a search with the clock stopped");
    run_search(1200);
    $display("  busy %b, code %b", busy, cdac);
    pulses_on = 1'b0;
    @(posedge clk);
    #0.5 clock_on = 1'b0;
    watch = 1'b0;
    start = 1'bx;
    pulse = 1'bx;
    #3 rst_n = 1'b0;
    #1 check_outputs();
    #20 check_outputs();
    watch = 1'b1;
    clock_on = 1'b1;
    repeat (8) @(posedge clk);
    release_reset();
    end_phase();

    watch = 1'b0;
    $display("%0d checks of 11 output bits", checks);
    if (checks == 0) $fatal(1, "no output was checked");
    $display("unknown_outputs = %0d", unknown_bits);
    $finish(0);
  end

endmodule
