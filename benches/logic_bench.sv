// Self-checking testbench of the sequencer, with a behavioural hold node and wake.
`timescale 1ns / 1ps

module logic_bench;

  // CLOCK, HOST AND RUN LENGTH
  localparam real PERIOD = 1000.0 / 124.8;  // ns
  localparam real LAUNCH = 1.0;             // ns after a rising edge, as a synchronous host
  localparam real SAMPLE = 0.5;             // ns after a rising edge
  localparam int  MAX_OFF = 124;            // whole cycles of en low within 1 us
  localparam int  LONG_OFF = 500;           // about 4 us
  localparam int  KEPT_OFF = 40;            // longest off time with keep high in the random section
  localparam int  SHORT_BURSTS = 20;
  localparam int  RANDOM_CYCLES = 8000;
  localparam int  SEED = 7;
  localparam int  LAST_CYCLE = 40000;

  // EVENT TABLE
  localparam int PRECHARGE = 256;
  localparam int HOLD_EDGE = 2;         // after the wake edge
  localparam int READY_EDGE = 5;        // also the earliest cut and the least on time in cycles
  localparam int MIN_CLOSED = 3;        // closed-hold cycles of every ordinary wake
  localparam int SHORT_HOLD_EDGE = 1;   // after a wake from the kept state
  localparam int SHORT_READY_EDGE = 2;
  localparam int SHORT_CLOSED = 1;

  // HOLD NODE AND WAKE
  localparam real VREF = 0.66;           // V
  localparam real REF_TAU = 0.85;        // ns, vref within 1% 3.92 ns after ref_en
  localparam real HOLD_TAU = 10.0;       // ns, Mh closed onto Chold, a chosen value that no bench measures
  localparam real DROOP = 3.0e-6;        // V/ns with Mh open, the budget of 3 mV in 1 us at 85 C
  localparam real WAKE_TAU = 0.77;       // ns, gain within 1 dB 1.7 ns after core_en
  localparam real GAIN_DB = 15.5;
  localparam real GAIN_PER_MV = 0.1;     // dB for each mV of vb below vref
  localparam real VB_TOLERANCE = 3.0e-3; // V
  localparam real GAIN_TOLERANCE = 1.0;  // dB
  localparam real WAKE_LIMIT = 50.0;     // ns from the en edge
  localparam real STEP = 0.1;            // ns

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic keep = 1'b0;
  logic lag = 1'b0;
  logic [1:0] ch = 2'b11;  // channel 3 before the first reset
  wire  core_en, ref_en, hold, ready, sel1, sel3;

  int failures = 0;
  int edge_count = 0;
  int seed = SEED;

  sagpulse_seq dut (.*);

  always #(PERIOD / 2.0) clk = !clk;

  task automatic fail(input string message);
    failures++;
    $display("FAIL edge %0d at %0.1f ns: %s", edge_count, $realtime, message);
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) fail(message);
  endtask

  // HOLD NODE AND WAKE MODEL
  real vref = 0.0;
  real vb = 0.0;  // Chold empty at power-up
  real core_on_at = 0.0;

  always @(posedge core_en) core_on_at = $realtime;

  function automatic real gain_db();
    real on_time;
    on_time = $realtime - core_on_at;
    if (core_en !== 1'b1 || on_time <= 0.0) return -100.0;
    return GAIN_DB + 20.0 * $log10(1.0 - $exp(-on_time / WAKE_TAU)) + GAIN_PER_MV * (vb - VREF) * 1000.0;
  endfunction

  function automatic real vb_error();
    return vb - VREF;
  endfunction

  // An en edge outside reset and precharge must give the settled gain within 50 ns while en stays high.
  bit  wake_pending = 1'b0;
  real wake_due = 0.0;

  initial forever begin
    #(STEP);
    vref = vref + (((ref_en === 1'b1) ? VREF : 0.0) - vref) * (1.0 - $exp(-STEP / REF_TAU));
    if (hold === 1'b1) vb = vb + (vref - vb) * (1.0 - $exp(-STEP / HOLD_TAU));
    else vb = (vb > DROOP * STEP) ? vb - DROOP * STEP : 0.0;

    if (wake_pending && $realtime >= wake_due) begin
      wake_pending = 1'b0;
      check(gain_db() >= GAIN_DB - GAIN_TOLERANCE,
            $sformatf("gain %0.2f dB, 50 ns after the en edge", gain_db()));
    end
  end

  // REFERENCE MODEL
  typedef enum logic [2:0] {RESET, PRECHARGING, IDLE, CUT_PENDING, AWAKE, KEPT} phase_t;

  phase_t phase = RESET;
  int     since = 0;  // edges since release in precharge, since the wake edge when awake, since the cut when kept
  bit     short_wake = 1'b0;  // the wake came from the kept state
  logic   want_core_en = 1'b0;
  logic   want_ref_en = 1'b0;
  logic   want_hold = 1'b0;
  logic   want_ready = 1'b0;
  logic [2:0] want_late = 3'b000;  // core_en, ref_en and hold of the state before this edge
  bit     settle_due = 1'b0;       // the state moved on this edge
  bit     lag_free = 1'b0;         // both stages hold the state in the full sleep or the kept state
  logic   last_keep = 1'b0;
  logic   last_lag = 1'b0;
  int     en_cycles = 0;           // edges with en high from the wake edge on
  bit     keep_fell = 1'b0;
  int     idle_wakes = 0;
  int     cancelled_cuts = 0;
  int     precharge_wakes = 0;
  int     held_drops = 0;  // en low inside the closed-hold cycles
  int     resets = 0;

  // KEPT STATE AND LAG COUNTS
  int     kept_cuts = 0;
  int     cancelled_kept_cuts = 0;  // en back on the edge after a kept cut
  int     short_wakes = 0;
  int     short_ones = 0;           // short wakes cut after one cycle of en
  int     short_twos = 0;           // and after two
  int     short_drops = 0;          // en low inside the least on time of a short wake
  int     keep_falls = 0;           // kept states ended by keep
  int     wakes_after_fall = 0;     // wakes from the full sleep that followed such an end
  int     sleep_keep_edges = 0;     // edges in the full sleep with keep high
  int     sleep_keep_wakes = 0;
  int     keep_ch_moves = 0;        // edges with keep and ch moved on the same launch
  int     kept_resets = 0;
  int     precharge_keep_edges = 0;
  int     lag_wakes = 0;
  int     lag_sleep_moves = 0;
  int     lag_kept_moves = 0;

  // CHANNEL REFERENCE
  logic [1:0] last_ch = 2'b11;        // ch at the edge before
  int         want_channel = 2;
  bit         reset_since_wake = 1'b0;
  int         channel_before_reset = 2;
  int         code_wakes[4] = '{0, 0, 0, 0};
  int         edge_moves = 0;         // wakes with ch moved at the launch just before them
  int         moves_on = 0;           // edges awake with ch asking for another channel
  int         precharge_moves = 0;
  int         reset_clears = 0;       // first wakes after a reset that followed channel 1 or 3
  int         quiet_moves = 0;        // edges with ch moved and the gate shut
  bit         gate_shut = 1'b0;       // no gated edge is due at this edge
  string      shut_because = "";

  function automatic int channel_of(input logic [1:0] code);
    case (code)
      2'b01: return 1;
      2'b11: return 3;
      default: return 2;
    endcase
  endfunction

  function automatic int least_edge();
    return short_wake ? SHORT_READY_EDGE : READY_EDGE;
  endfunction

  task automatic wake(input bit from_kept);
    phase = AWAKE;
    since = 0;
    short_wake = from_kept;
    en_cycles = 1;
    want_core_en = 1'b1;
    want_ref_en = 1'b1;
    want_channel = channel_of(ch);
    code_wakes[ch]++;
    if (ch != last_ch) edge_moves++;
    if (reset_since_wake && channel_before_reset != 2) reset_clears++;
    reset_since_wake = 1'b0;
    if (from_kept) short_wakes++;
    if (lag) lag_wakes++;
  endtask

  // The end of precharge with en low sleeps as an ordinary cut, whatever keep is.
  task automatic sleep(input bit keep_ref);
    phase = keep_ref ? KEPT : CUT_PENDING;
    since = 0;
    want_core_en = 1'b0;
    want_hold = 1'b0;
    want_ready = 1'b0;
  endtask

  always @(posedge clk) begin
    edge_count++;

    // GATE
    gate_shut = 1'b0;
    if (rst_n && !settle_due) begin
      if (phase == IDLE && !en) begin
        gate_shut = 1'b1;
        shut_because = "in sleep with en low";
      end else if (phase == KEPT && !en && keep) begin
        gate_shut = 1'b1;
        shut_because = "in the kept state with en low and keep high";
      end else if (phase == AWAKE && want_ready && en) begin
        gate_shut = 1'b1;
        shut_because = "with ready and en high";
      end
    end

    // INPUT MOVES
    if (gate_shut && ch != last_ch) quiet_moves++;
    if (phase == AWAKE && channel_of(ch) != want_channel) moves_on++;
    if (phase == PRECHARGING && ch != last_ch) precharge_moves++;
    if (rst_n && keep != last_keep && ch != last_ch) keep_ch_moves++;
    if (lag != last_lag) begin
      if (!lag_free) fail("the host moved lag outside the full sleep and the kept state");
      else if (phase == KEPT) lag_kept_moves++;
      else lag_sleep_moves++;
    end

    // STATE
    want_late = {want_core_en, want_ref_en, want_hold};
    if (!rst_n) begin
      if (phase != RESET) resets++;
      if (phase == KEPT) kept_resets++;
      if (!reset_since_wake) channel_before_reset = want_channel;
      reset_since_wake = 1'b1;
      phase = RESET;
      {want_core_en, want_ref_en, want_hold, want_ready} = 4'b0000;
      want_late = 3'b000;
      want_channel = 2;
    end else begin
      case (phase)
        RESET: begin
          phase = PRECHARGING;
          since = 0;
          want_ref_en = 1'b1;
        end
        PRECHARGING: begin
          since++;
          if (keep) precharge_keep_edges++;
          if (since == PRECHARGE) begin
            if (en) begin
              wake(1'b0);
              precharge_wakes++;
            end
            else sleep(1'b0);
          end else if (since >= HOLD_EDGE) want_hold = 1'b1;
        end
        IDLE: begin
          if (keep) sleep_keep_edges++;
          if (en) begin
            if (keep) sleep_keep_wakes++;
            if (keep_fell) wakes_after_fall++;
            keep_fell = 1'b0;
            wake(1'b0);
            idle_wakes++;
          end
        end
        CUT_PENDING: begin
          if (en) begin
            wake(1'b0);
            cancelled_cuts++;
          end else begin
            phase = IDLE;
            want_ref_en = 1'b0;
          end
        end
        // en wins over keep low on the same edge, and the wake is a short one.
        KEPT: begin
          since++;
          if (en) begin
            if (since == 1) cancelled_kept_cuts++;
            wake(1'b1);
          end else if (!keep) begin
            phase = IDLE;
            want_ref_en = 1'b0;
            keep_falls++;
            keep_fell = 1'b1;
          end
        end
        AWAKE: begin
          since++;
          if (en && en_cycles == since) en_cycles++;
          if (!en && since < least_edge()) begin
            if (short_wake) short_drops++;
            else held_drops++;
          end
          if (!en && since >= least_edge()) begin
            if (short_wake && en_cycles == 1) short_ones++;
            if (short_wake && en_cycles == 2) short_twos++;
            if (keep) kept_cuts++;
            sleep(keep);
          end else begin
            if (since >= (short_wake ? SHORT_HOLD_EDGE : HOLD_EDGE)) want_hold = 1'b1;
            if (since >= least_edge()) want_ready = 1'b1;
          end
        end
      endcase
    end

    // The gate must pass the next edge, on which the late stage takes the state.
    settle_due = {want_core_en, want_ref_en, want_hold} != want_late;
    lag_free = rst_n && !settle_due && (phase == IDLE || phase == KEPT);
    last_ch = ch;
    last_keep = keep;
    last_lag = lag;
  end

  // CHECKS AFTER EVERY EDGE
  logic last_core_en = 1'b0;
  logic last_ready = 1'b0;
  int   closed_cycles = 0;
  int   last_closed = 0;
  int   on_cycles = 0;
  int   last_on = 0;
  int   sleeps = 0;
  int   core_edge = -1;   // first core_en rise since cleared
  int   ready_edge = -1;  // first ready rise since cleared
  real  vb_at_ready = 0.0;
  bit   ref_dropped = 1'b0;
  logic [1:0] last_sel = 2'b00;
  bit   sel_moved = 1'b0;  // the selects moved with lag high, so core_en must rise on the next rising edge
  int   gated_edges = 0;
  int   last_gated_edges = 0;

  always @(posedge dut.gclk) gated_edges++;

  task automatic compare(input string name, input logic seen, input logic wanted);
    if (seen !== wanted) fail($sformatf("%s is %b, expected %b", name, seen, wanted));
  endtask

  // The selects and ready are read after each rising edge. core_en, ref_en and hold follow the
  // state on the falling edge with lag low and on the next rising edge with lag high, are read
  // after that edge and must hold still on the other one.
  logic [2:0] fall_analog = 3'b000;  // core_en, ref_en and hold after the last falling edge
  logic [2:0] rise_analog = 3'b000;  // and after the last rising edge

  always @(posedge clk) begin
    #(SAMPLE);
    compare("ready", ready, want_ready);
    compare("sel1", sel1, want_channel == 1);
    compare("sel3", sel3, want_channel == 3);
    if (sel1 === 1'b1 && sel3 === 1'b1) fail("sel1 and sel3 both high");
    if (lag === 1'b1) begin
      // rst_n launched after the last rising edge has already cleared them
      compare("core_en", core_en, want_late[2] && rst_n);
      compare("ref_en", ref_en, want_late[1] && rst_n);
      compare("hold", hold, want_late[0] && rst_n);
    end else if (rst_n !== 1'b0 && {core_en, ref_en, hold} !== fall_analog)
      fail($sformatf("core_en ref_en hold moved from %b to %b on a rising edge", fall_analog,
                     {core_en, ref_en, hold}));
    if (sel_moved && !(core_en === 1'b1 && fall_analog[2] !== 1'b1))
      fail("sel1 sel3 moved with lag high and core_en did not rise a cycle later");
    sel_moved = 1'b0;
    rise_analog = {core_en, ref_en, hold};
    if (gate_shut && gated_edges != last_gated_edges) fail({"the clock gate opened ", shut_because});
    last_gated_edges = gated_edges;

    if (ready === 1'b1 && last_ready !== 1'b1) begin
      vb_at_ready = vb;
      if (ready_edge < 0) ready_edge = edge_count;
      check(vb_error() >= -VB_TOLERANCE && vb_error() <= VB_TOLERANCE,
            $sformatf("vb is %0.2f mV from vref at ready", vb_error() * 1000.0));
      check(gain_db() >= GAIN_DB - GAIN_TOLERANCE, $sformatf("gain %0.2f dB at ready", gain_db()));
    end
    last_ready = ready;
  end

  always @(negedge clk) begin
    #(SAMPLE);
    if (lag !== 1'b1) begin
      compare("core_en", core_en, want_core_en && rst_n);
      compare("ref_en", ref_en, want_ref_en && rst_n);
      compare("hold", hold, want_hold && rst_n);
    end else if (rst_n !== 1'b0 && {core_en, ref_en, hold} !== rise_analog)
      fail($sformatf("core_en ref_en hold moved from %b to %b on a falling edge with lag high", rise_analog,
                     {core_en, ref_en, hold}));

    // The selects may move only in reset or in the half cycle before core_en rises, or the whole
    // cycle with lag high.
    if ({sel1, sel3} !== last_sel && rst_n !== 1'b0) begin
      if (lag === 1'b1 && core_en !== 1'b1) sel_moved = 1'b1;
      else if (!(core_en === 1'b1 && last_core_en !== 1'b1))
        fail($sformatf("sel1 sel3 moved from %b to %b without a wake", last_sel, {sel1, sel3}));
    end
    last_sel = {sel1, sel3};

    if (core_en === 1'b1 && last_core_en !== 1'b1) begin
      closed_cycles = 0;
      on_cycles = 0;
      if (core_edge < 0) core_edge = edge_count;
    end
    if (core_en === 1'b1) on_cycles++;
    if (core_en === 1'b1 && hold === 1'b1) closed_cycles++;
    if (core_en !== 1'b1 && last_core_en === 1'b1) begin
      last_closed = closed_cycles;
      last_on = on_cycles;
      sleeps++;
    end
    if (ref_en !== 1'b1) ref_dropped = 1'b1;

    last_core_en = core_en;
    fall_analog = {core_en, ref_en, hold};
  end

  always @(posedge en) begin
    if (rst_n === 1'b1 && (phase == IDLE || phase == CUT_PENDING || phase == AWAKE || phase == KEPT)) begin
      wake_pending = 1'b1;
      wake_due = $realtime + WAKE_LIMIT;
    end
  end

  always @(negedge en or negedge rst_n) wake_pending = 1'b0;

  // HOST
  // Every call waits for the next rising edge and launches LAUNCH later, so the
  // outputs read after it returns are those of that edge. ch and keep go out with en. lag goes
  // out on the first launch at which the full sleep or the kept state has reached both stages.
  logic [1:0] next_ch = 2'b11;
  logic       next_keep = 1'b0;
  logic       next_lag = 1'b0;
  int         roam = 0;      // ch moves at random on one launch in roam, never when zero
  int         lag_roam = 0;  // and next_lag on one launch in lag_roam

  task automatic step(input logic next_en, input logic next_rst_n);
    @(posedge clk);
    #(LAUNCH);
    if (roam > 0 && $unsigned($random(seed)) % roam == 0) next_ch = 2'($unsigned($random(seed)));
    if (lag_roam > 0 && $unsigned($random(seed)) % lag_roam == 0) next_lag = !next_lag;
    en = next_en;
    rst_n = next_rst_n;
    ch = next_ch;
    keep = next_keep;
    if (lag_free) lag = next_lag;
  endtask

  task automatic expect_channel(input int channel, input string what);
    check(sel1 === (channel == 1) && sel3 === (channel == 3),
          $sformatf("sel1 sel3 are %b%b %s, expected channel %0d", sel1, sel3, what, channel));
  endtask

  task automatic idle(input int count);
    repeat (count) step(1'b0, 1'b1);
  endtask

  task automatic burst(input int count);
    repeat (count) step(1'b1, 1'b1);
  endtask

  int release_edge = 0;

  task automatic reset_pulse(input int count, input logic held_en);
    repeat (count) step(held_en, 1'b0);
    step(held_en, 1'b1);
    release_edge = edge_count + 1;
  endtask

  function automatic int pick(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic covered(input int count, input string what);
    check(count > 0, $sformatf("the run had no %s", what));
  endtask

  int sleeps_before;
  int gated_before;
  int wake_edge;  // the first launch of a burst is taken on the second edge after the call
  int width;
  int split;

  // One- and two-cycle en pulses, each stretched to the least on time
  task automatic short_pulses(input string what);
    for (int cycles = 1; cycles <= 2; cycles++) begin
      idle(20);
      sleeps_before = sleeps;
      burst(cycles);
      idle(12);
      check(sleeps == sleeps_before + 1 && last_on == READY_EDGE && last_closed >= MIN_CLOSED,
            $sformatf("%0d-cycle en pulse%s gave %0d sleeps, core_en on for %0d cycles and hold closed for %0d",
                      cycles, what, sleeps - sleeps_before, last_on, last_closed));
    end
  endtask

  bit kept_cut;
  int off_cycles;
  int random_start;
  int random_kept_cuts;
  int random_short_wakes;
  int random_keep_falls;
  int random_lag_moves;
  int random_lag_wakes;

  initial begin
    // POWER-UP AND PRECHARGE WITH EN PULSES IGNORED
    // ch asks for channel 3 in reset and moves in precharge, which ends with en low.
    reset_pulse(3, 1'b0);
    expect_channel(2, "after reset");
    next_ch = 2'b01;
    idle(100);
    next_ch = 2'b11;
    burst(5);
    next_ch = 2'b01;
    idle(PRECHARGE);
    check(core_edge < 0, "en pulse inside precharge was served");
    expect_channel(2, "after a precharge that ended with en low");
    next_ch = 2'b10;

    // ONE- AND TWO-CYCLE EN PULSES
    short_pulses("");

    // TWENTY SHORT BURSTS, EACH FOLLOWED BY 1 US OFF
    for (int index = 0; index < SHORT_BURSTS; index++) begin
      burst(1 + index % 2);
      idle(MAX_OFF);
    end
    ready_edge = -1;
    burst(READY_EDGE + 4);
    check(ready_edge > 0 && vb_at_ready - VREF >= -VB_TOLERANCE,
          $sformatf("after the short bursts vb is %0.2f mV from vref at ready", (vb_at_ready - VREF) * 1000.0));

    // EN LOW FOR EXACTLY ONE CYCLE
    ref_dropped = 1'b0;
    sleeps_before = sleeps;
    ready_edge = -1;
    step(1'b0, 1'b1);
    burst(READY_EDGE + 4);
    check(!ref_dropped, "ref_en fell with en low for one cycle");
    check(sleeps == sleeps_before + 1 && ready_edge > 0, "en low for one cycle did not sleep and wake again");

    // EN LOW FOR ONE CYCLE INSIDE THE CLOSED-HOLD CYCLES
    idle(20);
    burst(1);
    idle(1);
    burst(READY_EDGE + 4);
    idle(20);

    // EACH CHANNEL CODE FROM SLEEP
    for (int code = 0; code < 4; code++) begin
      next_ch = 2'(code);
      burst(READY_EDGE + 4);
      expect_channel(channel_of(2'(code)), $sformatf("on with code %b", 2'(code)));
      idle(20);
      expect_channel(channel_of(2'(code)), $sformatf("asleep after code %b", 2'(code)));
    end

    // CHANNEL CHANGE WHILE ON, TAKEN AT THE NEXT WAKE
    next_ch = 2'b01;
    burst(3);
    next_ch = 2'b11;
    burst(READY_EDGE + 4);
    expect_channel(1, "on, after ch moved to 11");
    idle(20);
    expect_channel(1, "asleep, after ch moved to 11 while on");
    burst(READY_EDGE + 4);
    expect_channel(3, "at the wake after ch moved to 11");
    idle(20);

    // CHANNEL CHANGE ON THE WAKE EDGE
    // ch launched after edge k-1 with en is taken at the wake edge k, and ch launched after k is not.
    next_ch = 2'b01;
    step(1'b1, 1'b1);
    @(negedge clk);
    #(SAMPLE);
    check(core_en === 1'b0, "core_en rose before the wake edge");
    expect_channel(3, "before the wake edge");
    next_ch = 2'b11;
    step(1'b1, 1'b1);
    check(core_en === 1'b0, "core_en rose on the wake edge, not half a cycle after it");
    expect_channel(1, "at the wake edge, with 01 launched before it");
    @(negedge clk);
    #(SAMPLE);
    check(core_en === 1'b1, "core_en low half a cycle after the wake edge");
    burst(READY_EDGE + 4);
    expect_channel(1, "on, with 11 launched just after the wake edge");

    // CHANNEL CHANGE AT A CANCELLED CUT
    // en low for one cycle sleeps at j, and the wake at j+1 takes the code launched with en.
    step(1'b0, 1'b1);
    next_ch = 2'b10;
    ref_dropped = 1'b0;
    step(1'b1, 1'b1);
    burst(READY_EDGE + 4);
    check(!ref_dropped, "ref_en fell at the cancelled cut");
    expect_channel(2, "after a wake at j+1 with 10");
    idle(20);

    // CHANNEL CODE DURING PRECHARGE
    // en is high through precharge while ch moves. The code launched just before the end of
    // precharge is taken there, and the one launched just after it is not.
    next_ch = 2'b01;
    burst(4);
    reset_pulse(2, 1'b1);
    expect_channel(2, "in reset after channel 1");
    core_edge = -1;
    for (int index = 0; index < PRECHARGE - 1; index++) begin
      if (index % 16 == 0) next_ch = 2'(index / 16);
      burst(1);
    end
    expect_channel(2, "in precharge with en high");
    next_ch = 2'b11;
    burst(1);
    next_ch = 2'b01;
    burst(READY_EDGE + 4);
    check(core_edge == release_edge + PRECHARGE,
          $sformatf("core_en rose %0d edges after release, expected %0d", core_edge - release_edge, PRECHARGE));
    expect_channel(3, "after the end of precharge with 11 launched before it");
    idle(20);

    // LONG SLEEP AFTER CHANNEL 1, RESET, THEN 00 AND 01
    // The host leaves channel 1, drives 00 and pulses rst_n after the long off time. The wake at
    // the end of precharge must take channel 2. The second run keeps 01 and wakes from sleep.
    next_ch = 2'b01;
    burst(READY_EDGE + 4);
    expect_channel(1, "before the long sleep");
    next_ch = 2'b00;
    idle(LONG_OFF);
    expect_channel(1, "after the long sleep");
    reset_pulse(2, 1'b0);
    expect_channel(2, "after the reset pulse");
    burst(PRECHARGE + READY_EDGE + 4);
    expect_channel(2, "at the first wake after the reset, with 00");
    idle(20);
    next_ch = 2'b01;
    burst(READY_EDGE + 4);
    expect_channel(1, "before the second long sleep");
    idle(LONG_OFF);
    reset_pulse(2, 1'b0);
    expect_channel(2, "after the second reset pulse");
    idle(PRECHARGE + 4);
    expect_channel(2, "after the precharge with en low");
    burst(READY_EDGE + 4);
    expect_channel(1, "at the first wake after the reset, with 01");
    idle(20);
    next_ch = 2'b10;

    // EN RISING DURING PRECHARGE
    reset_pulse(2, 1'b0);
    idle(100);
    core_edge = -1;
    ready_edge = -1;
    burst(PRECHARGE);
    check(core_edge == release_edge + PRECHARGE,
          $sformatf("core_en rose %0d edges after release, expected %0d", core_edge - release_edge, PRECHARGE));
    check(ready_edge == release_edge + PRECHARGE + READY_EDGE,
          $sformatf("ready rose %0d edges after release, expected %0d", ready_edge - release_edge,
                    PRECHARGE + READY_EDGE));

    // OFF TIME ABOVE 1 US, THEN RESET
    // The droop check shows that the model would see a wake taken without the reset.
    idle(LONG_OFF);
    check(vb_error() < -VB_TOLERANCE, $sformatf("vb only %0.2f mV below vref after the long off time",
                                                 vb_error() * 1000.0));
    ready_edge = -1;
    reset_pulse(2, 1'b0);
    burst(PRECHARGE + READY_EDGE + 4);
    check(ready_edge == release_edge + PRECHARGE + READY_EDGE,
          $sformatf("ready rose %0d edges after release, expected %0d", ready_edge - release_edge,
                    PRECHARGE + READY_EDGE));
    idle(20);

    // KEPT CUT
    // keep goes out with en. A cut with keep high leaves ref_en on and opens hold, and the clock
    // gate shuts once the late stage has taken the state.
    next_keep = 1'b1;
    burst(READY_EDGE + 4);
    sleeps_before = sleeps;
    ref_dropped = 1'b0;
    idle(4);
    gated_before = gated_edges;
    idle(16);
    check(sleeps == sleeps_before + 1 && !ref_dropped, "the kept cut did not sleep with ref_en on");
    check(core_en === 1'b0 && ref_en === 1'b1 && hold === 1'b0,
          $sformatf("core_en ref_en hold are %b%b%b in the kept state", core_en, ref_en, hold));
    check(gated_edges == gated_before, $sformatf("%0d gated edges in the kept state", gated_edges - gated_before));

    // ONE- AND TWO-CYCLE SHORT WAKES
    // hold closes on the first edge after the wake edge, and core_en stays on for two cycles.
    for (int width = 1; width <= 2; width++) begin
      sleeps_before = sleeps;
      ref_dropped = 1'b0;
      burst(width);
      idle(12);
      check(sleeps == sleeps_before + 1 && last_on == SHORT_READY_EDGE && last_closed >= SHORT_CLOSED && !ref_dropped,
            $sformatf("%0d-cycle short wake gave %0d sleeps, core_en on for %0d cycles, hold closed for %0d, ref_en %s",
                      width, sleeps - sleeps_before, last_on, last_closed, ref_dropped ? "dropped" : "on"));
    end
    wake_edge = edge_count + 2;
    ready_edge = -1;
    burst(SHORT_READY_EDGE + 4);
    check(ready_edge == wake_edge + SHORT_READY_EDGE,
          $sformatf("ready rose %0d edges after a short wake, expected %0d", ready_edge - wake_edge, SHORT_READY_EDGE));

    // CANCELLED KEPT CUT
    // en low for one cycle makes a kept cut, and the wake on the next edge is a short one.
    sleeps_before = sleeps;
    ref_dropped = 1'b0;
    step(1'b0, 1'b1);
    wake_edge = edge_count + 2;
    ready_edge = -1;
    burst(SHORT_READY_EDGE + 4);
    check(!ref_dropped && sleeps == sleeps_before + 1, "en low for one cycle with keep high did not make a kept cut");
    check(ready_edge == wake_edge + SHORT_READY_EDGE,
          $sformatf("ready rose %0d edges after the wake that cancelled a kept cut, expected %0d",
                    ready_edge - wake_edge, SHORT_READY_EDGE));

    // KEEP FALLING IN AN OFF TIME, THEN AN ORDINARY WAKE AFTER 1 US
    // ref_en falls on the edge that samples keep low. Hold has been open since the cut, so the
    // 1 us of the held bias counts from the cut and not from the fall of keep.
    idle(8);
    check(ref_en === 1'b1, "ref_en fell in the kept state with keep high");
    next_keep = 1'b0;
    idle(MAX_OFF - 8);
    check(ref_en === 1'b0 && core_en === 1'b0 && hold === 1'b0, "keep low in the kept state did not reach the full sleep");
    wake_edge = edge_count + 2;
    ready_edge = -1;
    burst(READY_EDGE + 4);
    check(ready_edge == wake_edge + READY_EDGE,
          $sformatf("ready rose %0d edges after the wake that followed keep low, expected %0d", ready_edge - wake_edge,
                    READY_EDGE));
    idle(20);

    // KEEP HIGH FROM THE FULL SLEEP
    // Nothing moves until the next wake, which is an ordinary one, and its cut is kept.
    next_keep = 1'b1;
    gated_before = gated_edges;
    idle(30);
    check(gated_edges == gated_before && ref_en === 1'b0, "keep high in the full sleep moved the sequencer");
    wake_edge = edge_count + 2;
    ready_edge = -1;
    burst(READY_EDGE + 4);
    check(ready_edge == wake_edge + READY_EDGE,
          $sformatf("ready rose %0d edges after a wake with keep high from the full sleep, expected %0d",
                    ready_edge - wake_edge, READY_EDGE));
    ref_dropped = 1'b0;
    idle(12);
    check(!ref_dropped && ref_en === 1'b1, "the cut after keep rose in the full sleep was not kept");

    // KEEP AND CH ON THE SAME LAUNCH
    // keep falls in the kept state with ch moved, so the reference goes off and the selects wait
    // for the wake. keep then rises with en and ch, and falls with en and ch at a short wake,
    // whose cut is then an ordinary one.
    expect_channel(2, "in the kept state");
    next_keep = 1'b0;
    next_ch = 2'b01;
    idle(12);
    expect_channel(2, "after keep fell with 01 launched with it");
    check(ref_en === 1'b0, "ref_en on after keep fell with ch moved");
    next_keep = 1'b1;
    next_ch = 2'b11;
    burst(READY_EDGE + 4);
    expect_channel(3, "at the wake with keep high and 11 launched with en");
    idle(8);
    check(ref_en === 1'b1, "the cut after keep rose with ch was not kept");
    next_keep = 1'b0;
    next_ch = 2'b01;
    wake_edge = edge_count + 2;
    ready_edge = -1;
    burst(SHORT_READY_EDGE + 4);
    expect_channel(1, "at a short wake with keep low and 01 launched with en");
    check(ready_edge == wake_edge + SHORT_READY_EDGE, "en with keep low in the kept state did not make a short wake");
    ref_dropped = 1'b0;
    idle(12);
    check(ref_dropped && ref_en === 1'b0, "ref_en on after the cut of a short wake with keep low");
    next_ch = 2'b10;

    // LAG HIGH
    // lag moves in the full sleep. core_en, ref_en and hold then move on the rising edge a whole
    // cycle after the state, for an ordinary wake, a kept cut, short wakes and keep falling.
    next_lag = 1'b1;
    idle(2);
    check(lag === 1'b1, "lag was not launched in the full sleep");
    step(1'b1, 1'b1);
    @(posedge clk);
    #(SAMPLE);
    check(core_en === 1'b0, "core_en rose on the wake edge with lag high");
    @(negedge clk);
    #(SAMPLE);
    check(core_en === 1'b0, "core_en rose half a cycle after the wake edge with lag high");
    @(posedge clk);
    #(SAMPLE);
    check(core_en === 1'b1, "core_en low a cycle after the wake edge with lag high");
    burst(READY_EDGE + 4);
    short_pulses(" with lag high");
    next_keep = 1'b1;
    burst(READY_EDGE + 4);
    sleeps_before = sleeps;
    ref_dropped = 1'b0;
    idle(10);
    check(sleeps == sleeps_before + 1 && !ref_dropped, "the kept cut with lag high did not sleep with ref_en on");
    for (int width = 1; width <= 2; width++) begin
      sleeps_before = sleeps;
      ref_dropped = 1'b0;
      burst(width);
      idle(12);
      check(sleeps == sleeps_before + 1 && last_on == SHORT_READY_EDGE && last_closed >= SHORT_CLOSED && !ref_dropped,
            $sformatf("%0d-cycle short wake with lag high gave %0d sleeps, core_en on for %0d cycles, hold closed for %0d",
                      width, sleeps - sleeps_before, last_on, last_closed));
    end

    // LAG MOVED IN THE KEPT STATE
    next_lag = 1'b0;
    idle(2);
    check(lag === 1'b0 && ref_en === 1'b1, "lag was not launched in the kept state");
    sleeps_before = sleeps;
    burst(1);
    idle(8);
    check(sleeps == sleeps_before + 1 && last_on == SHORT_READY_EDGE, "short wake after lag fell in the kept state");
    next_lag = 1'b1;
    idle(2);
    check(lag === 1'b1 && ref_en === 1'b1, "lag was not launched again in the kept state");
    next_keep = 1'b0;
    idle(12);
    check(ref_en === 1'b0, "ref_en on after keep fell with lag high");

    // RESET IN THE KEPT STATE, KEEP HIGH THROUGH PRECHARGE
    // keep plays no part in precharge. With en low at its end the sleep is the ordinary one, and
    // with en high the wake there is ordinary and its cut is kept.
    next_keep = 1'b1;
    burst(READY_EDGE + 4);
    idle(6);
    check(ref_en === 1'b1 && core_en === 1'b0 && lag === 1'b1, "not in the kept state with lag high before the reset");
    reset_pulse(2, 1'b0);
    check({core_en, ref_en, hold, ready} === 4'b0000, "a reset in the kept state left an output high");
    idle(PRECHARGE + 4);
    check(ref_en === 1'b0, "ref_en on after a precharge that ended with en low and keep high");
    wake_edge = edge_count + 2;
    ready_edge = -1;
    burst(READY_EDGE + 4);
    check(ready_edge == wake_edge + READY_EDGE,
          $sformatf("ready rose %0d edges after the first wake after a precharge with keep high, expected %0d",
                    ready_edge - wake_edge, READY_EDGE));
    idle(8);
    check(ref_en === 1'b1, "the cut after a precharge with keep high was not kept");
    reset_pulse(2, 1'b1);
    ready_edge = -1;
    burst(PRECHARGE + READY_EDGE + 4);
    check(ready_edge == release_edge + PRECHARGE + READY_EDGE,
          $sformatf("ready rose %0d edges after release with en and keep high, expected %0d", ready_edge - release_edge,
                    PRECHARGE + READY_EDGE));
    idle(8);
    check(ref_en === 1'b1, "the cut of the wake at the end of precharge was not kept");
    next_keep = 1'b0;
    next_lag = 1'b0;
    idle(20);
    check(lag === 1'b0, "lag was not launched in the full sleep");

    // RANDOM EN SEQUENCES
    // The host pulses rst_n before raising en after more than 1 us off, and now and
    // then resets in the middle of a burst. ch moves at random, on and off. Half the cuts
    // before an off time of up to KEPT_OFF cycles are kept, keep falls now and then inside
    // such an off time, moves inside bursts and rises early in long off times, and lag moves
    // in the full sleep and the kept state.
    off_cycles = 0;
    random_start = edge_count;
    random_kept_cuts = kept_cuts;
    random_short_wakes = short_wakes;
    random_keep_falls = keep_falls;
    random_lag_moves = lag_sleep_moves + lag_kept_moves;
    random_lag_wakes = lag_wakes;
    roam = 12;
    lag_roam = 16;
    while (edge_count - random_start < RANDOM_CYCLES) begin
      if (off_cycles > MAX_OFF) reset_pulse(pick(1, 3), 1'b0);
      if (pick(0, 29) == 0) begin
        burst(pick(1, 6));
        reset_pulse(pick(1, 3), 1'b1);
      end
      width = (pick(0, 9) < 6) ? pick(1, 8) : pick(9, 60);
      case (pick(0, 9))
        0, 1, 2, 3: off_cycles = pick(1, 3);
        4, 5, 6, 7, 8: off_cycles = pick(4, 40);
        default: off_cycles = pick(41, 220);
      endcase
      kept_cut = off_cycles <= KEPT_OFF && pick(0, 1) == 1;
      if (width > 1 && pick(0, 3) == 0) begin
        split = pick(1, width - 1);
        next_keep = !kept_cut;
        burst(split);
        next_keep = kept_cut;
        burst(width - split);
      end else begin
        next_keep = kept_cut;
        burst(width);
      end
      if (kept_cut && off_cycles > 1 && pick(0, 3) == 0) begin
        split = pick(1, off_cycles - 1);
        idle(split);
        next_keep = 1'b0;
        idle(off_cycles - split);
      end else if (!kept_cut && off_cycles > READY_EDGE + 4 && pick(0, 2) == 0) begin
        idle(off_cycles - 3);
        next_keep = 1'b1;
        idle(3);
      end else idle(off_cycles);
    end

    // END
    roam = 0;
    lag_roam = 0;
    next_keep = 1'b0;
    idle(20);
    covered(kept_cuts, "kept cut");
    covered(cancelled_kept_cuts, "cancelled kept cut");
    covered(short_ones, "short wake with one cycle of en");
    covered(short_twos, "short wake with two cycles of en");
    covered(wakes_after_fall, "wake after keep fell in an off time");
    covered(sleep_keep_wakes, "wake with keep high from the full sleep");
    covered(keep_ch_moves, "edge with keep and ch moved together");
    covered(kept_resets, "reset in the kept state");
    covered(precharge_keep_edges, "precharge with keep high");
    covered(lag_sleep_moves, "lag move in the full sleep");
    covered(lag_kept_moves, "lag move in the kept state");
    covered(kept_cuts - random_kept_cuts, "kept cut in the random section");
    covered(keep_falls - random_keep_falls, "keep fall in the random section");
    covered(lag_sleep_moves + lag_kept_moves - random_lag_moves, "lag move in the random section");
    $display("checked %0d edges and %0d sleeps", edge_count, sleeps);
    $display("reference saw %0d wakes from idle, %0d cancelled cuts, %0d wakes at the end of precharge,",
             idle_wakes, cancelled_cuts, precharge_wakes);
    $display("%0d edges with en low inside the closed-hold cycles and %0d resets", held_drops, resets);
    $display("wakes with ch 00, 01, 10 and 11: %0d, %0d, %0d and %0d, of which %0d with ch moved just before",
             code_wakes[0], code_wakes[1], code_wakes[2], code_wakes[3], edge_moves);
    $display("%0d edges on with ch asking for another channel, %0d ch moves in precharge,", moves_on,
             precharge_moves);
    $display("%0d ch moves with the gate shut and %0d first wakes after a reset that left channel 1 or 3",
             quiet_moves, reset_clears);
    $display("%0d kept cuts, %0d of them cancelled by en on the next edge, %0d short wakes, of which %0d and %0d",
             kept_cuts, cancelled_kept_cuts, short_wakes, short_ones, short_twos);
    $display("were cut after one and two cycles of en, and %0d edges with en low inside a short least on time",
             short_drops);
    $display("%0d kept states ended by keep, %0d wakes from the full sleep after such an end, %0d edges and %0d wakes",
             keep_falls, wakes_after_fall, sleep_keep_edges, sleep_keep_wakes);
    $display("in the full sleep with keep high, %0d edges with keep and ch moved together,", keep_ch_moves);
    $display("%0d resets in the kept state and %0d precharge edges with keep high", kept_resets, precharge_keep_edges);
    $display("%0d wakes with lag high, %0d lag moves in the full sleep and %0d in the kept state", lag_wakes,
             lag_sleep_moves, lag_kept_moves);
    $display("random section: %0d kept cuts, %0d short wakes, %0d keep falls, %0d lag moves and %0d wakes with lag high",
             kept_cuts - random_kept_cuts, short_wakes - random_short_wakes, keep_falls - random_keep_falls,
             lag_sleep_moves + lag_kept_moves - random_lag_moves, lag_wakes - random_lag_wakes);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(LAST_CYCLE * PERIOD);
    $fatal(1, "no end after %0d cycles", LAST_CYCLE);
  end

endmodule
