// Power sequencer of sagpulse, clocked through a kit clock gate that closes in power-down.
module sagpulse_seq #(
  parameter int PRECHARGE = 256  // cycles of Chold precharge after reset
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       keep,     // keep the reference on between bursts
  input  logic       lag,      // analog controls a cycle after the state, not half a cycle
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
  localparam int READY_AT = 4;  // ready rises five edges after the wake edge
  localparam int KEPT_READY_AT = 1;  // and two after a wake from the kept state

  logic             charged;  // precharge done
  logic [WIDTH-1:0] count;
  logic             core_on;
  logic             ref_on;
  logic             hold_on;
  logic             kept;     // reference kept on since the last cut
  logic             short;    // this wake came from the kept state
  logic             core_late;
  logic             ref_late;
  logic             hold_late;
  logic             core_early;
  logic             ref_early;
  logic             hold_early;
  logic             settle;   // the late stage has yet to take the state
  logic             gate;
  logic             gclk;
  logic             wake;     // this edge starts a wake

  // CLOCK GATE
  // Open while precharging, while a wake is counting or a sleep is pending, whenever en or keep
  // asks for a change of state, and for the edge on which the late stage takes the state. ch and
  // lag play no part, so moving them in power-down toggles nothing. clk must see no other load.
  assign settle = {core_late, ref_late, hold_late} != {core_on, ref_on, hold_on};
  assign gate = !charged || settle || (core_on ? (!ready || !en) : (kept ? (en || !keep) : (ref_on || en)));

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
      kept    <= 1'b0;
      short   <= 1'b0;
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
      // A wake holds for at least three closed-hold cycles, or one from the kept state, so an
      // early en drop waits. A cut with keep high leaves the reference on.
      if (!en && count >= WIDTH'(short ? KEPT_READY_AT : READY_AT)) begin
        core_on <= 1'b0;
        hold_on <= 1'b0;
        ready   <= 1'b0;
        count   <= '0;
        kept    <= keep;
      end else begin
        if (count < WIDTH'(READY_AT)) count <= count + 1'b1;
        if (short || count >= WIDTH'(HOLD_AT)) hold_on <= 1'b1;
        if (count >= WIDTH'(short ? KEPT_READY_AT : READY_AT)) ready <= 1'b1;
      end
    end else if (en) begin
      core_on <= 1'b1;
      ref_on  <= 1'b1;
      count   <= '0;
      short   <= kept;
      kept    <= 1'b0;
    end else if (!kept || !keep) begin
      ref_on <= 1'b0;
      kept   <= 1'b0;
    end
  end

  // ANALOG CONTROLS
  // core_en, ref_en and hold follow the state half a cycle after the selects move, on the falling
  // edge of gclk, or a whole cycle after on the next rising edge when lag is high, so the input
  // bank has switched before the core wakes and its switch charge is not added to the wake kick.
  // The two stages let the host place a window at any phase of clk to half a cycle. Every rising
  // edge of gclk is followed by its falling edge, and the gate stays open until the late stage
  // has taken the state. lag moves only in power-down or in the kept state, where both stages agree.
  always_ff @(negedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      core_early <= 1'b0;
      ref_early  <= 1'b0;
      hold_early <= 1'b0;
    end else begin
      core_early <= core_on;
      ref_early  <= ref_on;
      hold_early <= hold_on;
    end
  end

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      core_late <= 1'b0;
      ref_late  <= 1'b0;
      hold_late <= 1'b0;
    end else begin
      core_late <= core_on;
      ref_late  <= ref_on;
      hold_late <= hold_on;
    end
  end

  assign core_en = lag ? core_late : core_early;
  assign ref_en  = lag ? ref_late : ref_early;
  assign hold    = lag ? hold_late : hold_early;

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
