// Reset test of the synthesised sequencer, every output watched for X and Z.
`timescale 1ns / 1ps

module logic_reset;

  localparam real PERIOD = 1000.0 / 124.8;  // ns
  localparam real LAUNCH = 1.0;             // ns after a rising edge
  localparam real EARLY = 0.5;              // ns after a rising edge
  localparam real LATE = PERIOD - 0.5;      // ns after a rising edge
  localparam int  PRECHARGE = 256;
  localparam int  OUTPUTS = 6;
  localparam int  KEPT_SAMPLES = 8;         // ref_en alone on for longer than any ordinary cut

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic keep = 1'b0;
  logic lag = 1'b0;
  logic [1:0] ch = 2'b01;
  wire  core_en, ref_en, hold, ready, sel1, sel3;

  sagpulse_seq dut (.*);

  always #(PERIOD / 2.0) clk = !clk;

  // WATCH
  string names[OUTPUTS] = '{"core_en", "ref_en", "hold", "ready", "sel1", "sel3"};
  bit    unknown[OUTPUTS];
  int    samples = 0;
  bit    ready_seen = 1'b0;
  bit    sel1_seen = 1'b0;
  bit    sel3_seen = 1'b0;
  int    kept_run = 0;        // samples in a row with ref_en the only output of the hold node on
  logic  last_core_en = 1'b0;
  bit    late_seen = 1'b0;    // core_en moved on a rising edge, from the late stage
  bit    kept_reset = 1'b0;   // a reset came in the kept state
  bit    late_reset = 1'b0;   // a reset came after the late stage had driven core_en

  task automatic watch();
    logic [OUTPUTS-1:0] seen;
    seen = {sel3, sel1, ready, hold, ref_en, core_en};
    samples++;
    for (int index = 0; index < OUTPUTS; index++) begin
      if (seen[index] !== 1'b0 && seen[index] !== 1'b1 && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("UNKNOWN %s is %b at %0.1f ns", names[index], seen[index], $realtime);
      end
    end
    if (ready === 1'b1) ready_seen = 1'b1;
    if (sel1 === 1'b1) sel1_seen = 1'b1;
    if (sel3 === 1'b1) sel3_seen = 1'b1;
    if (ref_en === 1'b1 && {core_en, hold, ready} === 3'b000) kept_run++;
    else kept_run = 0;
  endtask

  // rst_n is low from time zero, so every sample from the first edge on is after reset.
  always @(posedge clk) begin
    #(EARLY);
    if (rst_n === 1'b1 && lag === 1'b1 && core_en !== last_core_en) late_seen = 1'b1;
    watch();
    #(LATE - EARLY);
    watch();
    last_core_en = core_en;
  end

  always @(negedge rst_n) begin
    if (kept_run >= KEPT_SAMPLES) kept_reset = 1'b1;
    if (late_seen) late_reset = 1'b1;
  end

  // HOST
  task automatic step(input logic next_en, input logic next_rst_n, input logic [1:0] next_ch = 2'b01,
                      input logic next_keep = 1'b0);
    @(posedge clk);
    #(LAUNCH);
    en = next_en;
    rst_n = next_rst_n;
    ch = next_ch;
    keep = next_keep;
  endtask

  int count;

  initial begin
    // RESET, PRECHARGE AND A WAKE
    repeat (4) step(1'b0, 1'b0);
    repeat (PRECHARGE + 8) step(1'b0, 1'b1);
    repeat (12) step(1'b1, 1'b1);
    repeat (4) step(1'b0, 1'b1);

    // RESET IN A WAKE, EN HELD THROUGH PRECHARGE, CHANNEL 3
    repeat (8) step(1'b1, 1'b1);
    repeat (2) step(1'b1, 1'b0, 2'b11);
    repeat (PRECHARGE + 12) step(1'b1, 1'b1, 2'b11);
    repeat (4) step(1'b0, 1'b1, 2'b11);

    // LAG HIGH, A KEPT CUT, A SHORT WAKE AND A RESET IN THE KEPT STATE
    // lag moves only in the full sleep, and keep stays high through the reset and precharge.
    repeat (4) step(1'b0, 1'b1, 2'b11);
    lag = 1'b1;
    repeat (12) step(1'b1, 1'b1, 2'b11, 1'b1);
    repeat (8) step(1'b0, 1'b1, 2'b11, 1'b1);
    repeat (2) step(1'b1, 1'b1, 2'b01, 1'b1);
    repeat (8) step(1'b0, 1'b1, 2'b01, 1'b1);
    repeat (2) step(1'b0, 1'b0, 2'b01, 1'b1);
    repeat (PRECHARGE + 8) step(1'b0, 1'b1, 2'b01, 1'b1);
    repeat (12) step(1'b1, 1'b1, 2'b01, 1'b1);
    repeat (4) step(1'b0, 1'b1, 2'b01, 1'b1);
    repeat (4) step(1'b0, 1'b1);

    // END
    count = 0;
    foreach (unknown[index]) count += unknown[index];
    if (count == 0 && !ready_seen) $fatal(1, "ready never rose, so the test did not reach a wake");
    if (count == 0 && !(sel1_seen && sel3_seen))
      $fatal(1, "sel1 or sel3 never rose, so the test did not reach channels 1 and 3");
    if (count == 0 && !(kept_reset && late_reset))
      $fatal(1, "no reset came in the kept state after the late stage had driven core_en");
    $display("watched %0d outputs at %0d samples", OUTPUTS, samples);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
