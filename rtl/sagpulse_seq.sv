// Power sequencer of sagpulse, clocked through a kit clock gate that closes in power-down.
module sagpulse_seq #(
  parameter int PRECHARGE = 256  // cycles of Chold precharge after reset
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [1:0] ch,       // 01 channel 1, 11 channel 3, 10 or 00 channel 2
  output logic       core_en,
  output logic       ref_en,
  output logic       hold,
  output logic       ready,
  output logic       sel1,
  output logic       sel3
);

  localparam int WIDTH = $clog2(PRECHARGE + 1);
  localparam int HOLD_AT = 1;   // hold closes two edges after the wake edge
  localparam int READY_AT = 5;  // ready rises six edges after the wake edge

  logic             charged;  // precharge done
  logic [WIDTH-1:0] count;
  logic             core_on;
  logic             ref_on;
  logic             hold_on;
  logic             gate;
  logic             gclk;
  logic             wake;     // this edge starts a wake

  // CLOCK GATE
  // Open while precharging, while a wake is counting or a sleep is pending, and
  // whenever en differs from the state. ch plays no part, so moving it in power-down
  // toggles nothing. clk must see no other load.
  assign gate = !charged || (core_on ? (!ready || !en) : (ref_on || en));

  sg13g2_lgcp_1 clock_gate (
    .GATE(gate),
    .CLK (clk),
    .GCLK(gclk)
  );

  // STATE
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      charged <= 1'b0;
      count   <= '0;
      core_on <= 1'b0;
      ref_on  <= 1'b0;
      hold_on <= 1'b0;
      ready   <= 1'b0;
    end else if (!charged) begin
      ref_on <= 1'b1;
      if (count == WIDTH'(PRECHARGE)) begin
        charged <= 1'b1;
        count   <= '0;
        if (en) core_on <= 1'b1;
        else hold_on <= 1'b0;
      end else begin
        count <= count + 1'b1;
        if (count >= WIDTH'(HOLD_AT + 1)) hold_on <= 1'b1;
      end
    end else if (core_on) begin
      // A wake holds for at least four closed-hold cycles, so an early en drop waits.
      if (!en && count >= WIDTH'(READY_AT)) begin
        core_on <= 1'b0;
        hold_on <= 1'b0;
        ready   <= 1'b0;
        count   <= '0;
      end else begin
        if (count < WIDTH'(READY_AT)) count <= count + 1'b1;
        if (count >= WIDTH'(HOLD_AT)) hold_on <= 1'b1;
        if (count >= WIDTH'(READY_AT)) ready <= 1'b1;
      end
    end else if (en) begin
      core_on <= 1'b1;
      ref_on  <= 1'b1;
      count   <= '0;
    end else begin
      ref_on <= 1'b0;
    end
  end

  // ANALOG CONTROLS
  // core_en, ref_en and hold follow the state on the falling edge of gclk, half a cycle after the
  // selects move, so the input bank has switched before the core wakes and its switch charge is
  // not added to the wake kick. Every rising edge of gclk is followed by its falling edge, so this
  // stage has taken the state before the gate shuts.
  always_ff @(negedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      core_en <= 1'b0;
      ref_en  <= 1'b0;
      hold    <= 1'b0;
    end else begin
      core_en <= core_on;
      ref_en  <= ref_on;
      hold    <= hold_on;
    end
  end

  // CHANNEL REGISTER
  // ch is taken only on the edge that starts a wake, from sleep or at the end of precharge, so
  // the input network never changes inside a burst. Reset leaves channel 2.
  assign wake = en && (charged ? !core_on : count == WIDTH'(PRECHARGE));

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      sel1 <= 1'b0;
      sel3 <= 1'b0;
    end else if (wake) begin
      sel1 <= ch == 2'b01;
      sel3 <= ch == 2'b11;
    end
  end

endmodule
