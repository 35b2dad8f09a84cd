// Reset test of the synthesised sequencer, every output watched for X and Z.
`timescale 1ns / 1ps

module logic_reset;

  localparam real PERIOD = 1000.0 / 124.8;  // ns
  localparam real LAUNCH = 1.0;             // ns after a rising edge
  localparam real EARLY = 0.5;              // ns after a rising edge
  localparam real LATE = PERIOD - 0.5;      // ns after a rising edge
  localparam int  PRECHARGE = 256;
  localparam int  OUTPUTS = 6;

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
  endtask

  // rst_n is low from time zero, so every sample from the first edge on is after reset.
  always @(posedge clk) begin
    #(EARLY);
    watch();
    #(LATE - EARLY);
    watch();
  end

  // HOST
  task automatic step(input logic next_en, input logic next_rst_n, input logic [1:0] next_ch = 2'b01);
    @(posedge clk);
    #(LAUNCH);
    en = next_en;
    rst_n = next_rst_n;
    ch = next_ch;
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

    // END
    count = 0;
    foreach (unknown[index]) count += unknown[index];
    if (count == 0 && !ready_seen) $fatal(1, "ready never rose, so the test did not reach a wake");
    if (count == 0 && !(sel1_seen && sel3_seen))
      $fatal(1, "sel1 or sel3 never rose, so the test did not reach channels 1 and 3");
    $display("watched %0d outputs at %0d samples", OUTPUTS, samples);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
