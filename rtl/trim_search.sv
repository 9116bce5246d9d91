// Trim search for the capacitor code

module trim_search #(
  parameter int TARGET = 400,
  parameter int COUNT_BITS = 12,
  parameter logic [1:0] QUIET_CYCLES = 2'd3,
  parameter int TIMEOUT_BITS = 14
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       pulse,
  output logic [7:0] cdac,
  output logic       busy,
  output logic       done,
  output logic       error
);

  // Synchronise the pulse on each clock edge
  logic [1:0] sync_rise;
  logic [1:0] sync_fall;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync_rise <= '0;
    else        sync_rise <= {sync_rise[0], pulse};

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sync_fall <= '0;
    else        sync_fall <= {sync_fall[0], pulse};

  logic high_rise;
  logic high_fall;
  assign high_rise = sync_rise[1];
  assign high_fall = sync_fall[1];

  // Count half periods while the pulse is high
  typedef enum logic [2:0] {IDLE, QUIET, ARMED, HIGH, SETTLE} state_t;
  state_t state;

  logic [COUNT_BITS-1:0] count_rise;
  logic [COUNT_BITS-1:0] count_fall;
  logic [COUNT_BITS-1:0] count_fall_held;
  logic                  armed;
  logic                  measuring;
  logic                  clear;

  assign armed     = state == ARMED;
  assign measuring = armed || (state == HIGH) || (state == SETTLE);

  // Hold the count at zero while armed and low, so that a runt seen on this edge alone
  // does not add to the next pulse
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      count_fall <= '0;
    else if (clear || (armed && !high_fall))
      count_fall <= '0;
    else if (measuring && high_fall && !(&count_fall))
      count_fall <= count_fall + 1'b1;

  // Move the falling-edge count to the rising edge before it is added
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count_fall_held <= '0;
    else        count_fall_held <= count_fall;

  // Search the code from its top bit, one pulse a bit
  logic [7:0]                        trial;
  logic [1:0]                        quiet;
  logic [COUNT_BITS:0]               total;
  logic                              keep;
  logic [TIMEOUT_BITS-1:0]           waited;

  assign total = count_rise + count_fall_held;
  assign keep  = total <= (COUNT_BITS+1)'(TARGET);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      cdac       <= '0;
      trial      <= '0;
      quiet      <= '0;
      waited     <= '0;
      count_rise <= '0;
      clear      <= 1'b1;
      busy       <= 1'b0;
      done       <= 1'b0;
      error      <= 1'b0;
    end else begin
      clear <= 1'b0;

      // Start or restart from any state
      if (start) begin
        trial      <= 8'h80;
        cdac       <= 8'h80;
        quiet      <= '0;
        waited     <= '0;
        count_rise <= '0;
        clear      <= 1'b1;
        busy       <= 1'b1;
        done       <= 1'b0;
        error      <= 1'b0;
        state      <= QUIET;
      end

      // End a trial that sees no whole pulse, which a missing or stuck PULSE_LV would
      // otherwise hold for ever
      else if (state != IDLE && (&waited)) begin
        quiet      <= '0;
        waited     <= '0;
        count_rise <= '0;
        clear      <= 1'b1;
        busy       <= 1'b0;
        error      <= 1'b1;
        state      <= IDLE;
      end

      else begin
        if (state != IDLE) waited <= waited + 1'b1;

        case (state)
          IDLE: ;

          // Let a pulse pass that began before the code changed
          QUIET:
            if (high_rise)
              quiet <= '0;
            else if (quiet == QUIET_CYCLES)
              state <= ARMED;
            else
              quiet <= quiet + 1'b1;

          ARMED:
            if (high_rise) begin
              count_rise <= 1'b1;
              state      <= HIGH;
            end else
              count_rise <= '0;

          HIGH:
            if (high_rise) begin
              if (!(&count_rise)) count_rise <= count_rise + 1'b1;
            end else begin
              quiet <= '0;
              state <= SETTLE;
            end

          // Wait for the last falling-edge sample, then keep or drop the bit
          SETTLE:
            if (quiet != 2'd2)
              quiet <= quiet + 1'b1;
            else begin
              quiet      <= '0;
              waited     <= '0;
              count_rise <= '0;
              clear      <= 1'b1;
              if (trial[0]) begin
                cdac  <= keep ? cdac : cdac & ~trial;
                busy  <= 1'b0;
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                cdac  <= (keep ? cdac : cdac & ~trial) | (trial >> 1);
                trial <= trial >> 1;
                state <= QUIET;
              end
            end

          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
