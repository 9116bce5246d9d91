// Width sweep of the generator model

`timescale 1ns / 1fs

module model_sweep_tb;

  real        ibias;
  logic       trig = 1'b0;
  logic [6:0] idac;
  logic [7:0] cdac;
  logic [3:0] site;
  logic       pulse_lv;
  real        rise_time;
  real        fall_time;
  string      mode;
  int         first, last, fixed_code;

  pulsegen dut (
    .vdd(3.3), .vddl(1.2), .trig(trig), .ibias(ibias), .vstart(0.8), .vstop(1.8),
    .idac(idac), .cdac(cdac), .sel(2'd3), .site(site), .pulse_lv(pulse_lv)
  );

  initial begin
    if (!$value$plusargs("ibias=%g", ibias)) $fatal(1, "no +ibias");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode (cdac or idac)");
    if (!$value$plusargs("first=%d", first)) $fatal(1, "no +first");
    if (!$value$plusargs("last=%d", last)) $fatal(1, "no +last");
    if (!$value$plusargs("code=%d", fixed_code)) $fatal(1, "no +code");
    if (mode != "cdac" && mode != "idac") $fatal(1, "unknown mode %s", mode);
    #10;

    // Trigger once a code and time the pulse at site 3
    for (int code = first; code <= last; code++) begin
      if (mode == "cdac") begin
        idac = 7'(fixed_code);
        cdac = 8'(code);
      end else begin
        idac = 7'(code);
        cdac = 8'(fixed_code);
      end
      #100 trig = 1'b1;
      @(posedge site[3]) rise_time = $realtime;
      fork
        #20 trig = 1'b0;
        @(negedge site[3]) fall_time = $realtime;
      join
      $display("width %0d %0d %.9e", idac, cdac, (fall_time - rise_time) * 1e-9);
    end
    $display("sweep done");
    $finish;
  end

endmodule
