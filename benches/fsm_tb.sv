// fsm_tb: self-checking bench of sar_fsm around a behavioural loop (Icarus Verilog, -g2012).
// Run by benches/fsm.py (mode bench). Each failed check prints one line 'FAIL ...'; the end
// prints 'checks = N', 'failures = N' and 'done'.
//
// The loop, input-referred at the error amplifier (a higher code raises FB):
//   FB(code) - VREF = offset + STEP * (dac(code) - dac(64)),  dac(code) = sum of W_k over set bits
// with the weights exactly binary by default (dac(code) = code). The comparator gives
// CMP = (FB > VREF + CMP_OFFSET), decided at the rising edge of CMP_CLK and held between.
//
// Stimulus: offsets on a grid CMP_OFFSET + (k + f) * STEP, k = -72 .. 71, f a fixed-seed random
// fraction in 0.1 .. 0.9, so every decision has at least 0.1 step of margin and the searches
// reach beyond both ends of the trim (code 0 and code 127); four offsets far outside; a reset in
// the middle of a search at every clock of it, each followed by a full search; the clock
// stopped after DONE, low and high by turns.
`timescale 1ns / 1ps

module fsm_tb;
  // --- loop and comparator
  parameter real STEP = 0.32e-3;       // V a code, input-referred: the trim step at tt
  parameter real CMP_OFFSET = -1.1e-3; // V: the comparator's own offset, not a step multiple
  // per-bit weights in steps, bit 0 first (one parameter a bit: Icarus 13 has no unpacked
  // array parameters); exactly binary by default
  parameter real W0 = 1.0, W1 = 2.0, W2 = 4.0, W3 = 8.0, W4 = 16.0, W5 = 32.0, W6 = 64.0;
  parameter int SEED = 20261225;       // fixed: the offsets' fractions
  // --- bench timing
  parameter real T_CLK = 500.0;        // ns: the 2 MHz clock
  localparam int SYNC_STAGES = 2;      // RTL reset synchroniser: rst_meta, then rst_sync
  localparam int HOLD_EDGES = 64;      // clock edges after DONE with everything checked held
  localparam real STOP_NS = 20000.0;   // clock stopped after DONE this long
  localparam int MAX_CLKS = 200;       // DONE must come by then (a limit by count)
  localparam real MARGIN = 0.1;        // least distance of FB from a decision threshold, steps

  logic CLK, RST_N, CMP;
  wire [6:0] TRIM, TRIM_N;
  wire CMP_CLK, CMP_EN, DONE;

  sar_fsm dut (.CLK(CLK), .RST_N(RST_N), .CMP(CMP), .TRIM(TRIM), .TRIM_N(TRIM_N),
               .CMP_CLK(CMP_CLK), .CMP_EN(CMP_EN), .DONE(DONE));

  // --- the loop
  real offset_v;                       // V: the amplifier's offset in this search

  function automatic real weight(input int k);
    case (k)
      0: weight = W0;  1: weight = W1;  2: weight = W2;  3: weight = W3;
      4: weight = W4;  5: weight = W5;  default: weight = W6;
    endcase
  endfunction

  function automatic real dac(input logic [6:0] code);
    dac = 0.0;
    for (int k = 0; k < 7; k++)
      if (code[k] === 1'b1) dac += weight(k);
  endfunction

  // FB - VREF at a code (V)
  function automatic real fb(input real off, input logic [6:0] code);
    fb = off + STEP * (dac(code) - dac(7'd64));
  endfunction

  // --- the comparator: evaluates at the rising edge of CMP_CLK, holds between evaluations
  always @(posedge CMP_CLK)
    if (CMP_CLK === 1'b1) CMP = fb(offset_v, TRIM) > CMP_OFFSET;

  // --- the clock: toggles every half period while clk_on, else holds its level
  bit clk_on;
  always begin
    #(T_CLK / 2.0);
    if (clk_on) CLK = ~CLK;
  end

  // --- the search replayed on the loop, as the RTL does it: code 64 first; MSB first, the
  // comparator decides at the trial code and the trial bit stays only when FB is below the
  // threshold (FB rises with the code); the next bit down is then set for its trial
  logic [6:0] trial_exp [0:6];

  function automatic logic [6:0] replay(input real off);
    logic [6:0] code;
    bit above;
    code = 7'd64;
    for (int b = 6; b >= 0; b--) begin
      trial_exp[6 - b] = code;
      above = fb(off, code) > CMP_OFFSET;
      code[b] = ~above;
      if (b > 0) code[b - 1] = 1'b1;
    end
    replay = code;
  endfunction

  // least distance (steps) of FB from the comparator's threshold over the codes tried
  function automatic real margin(input real off);
    logic [6:0] code;
    real m, d;
    code = replay(off);
    m = 1.0e9;
    for (int i = 0; i < 7; i++) begin
      d = (fb(off, trial_exp[i]) - CMP_OFFSET) / STEP;
      if (d < 0.0) d = -d;
      if (d < m) m = d;
    end
    margin = m;
  endfunction

  // --- checks
  int n_checks, n_fail;
  logic [6:0] exp_code;                // the replay's code of this search
  string label;                        // which search

  task automatic check(input bit ok, input string what);
    n_checks++;
    if (!ok) begin
      n_fail++;
      $display("FAIL offset %+.4f mV (%s): code expected %0d, got %0d: %s",
               offset_v * 1.0e3, label, exp_code, TRIM, what);
    end
  endtask

  // --- records of a search, from reset release
  bit rec;                             // recording
  int n_edges;                         // rising CLK edges since reset release
  int done_edge;                       // n_edges at DONE's rise (-1: not yet)
  int n_eval;                          // rising CMP_CLK edges since reset release
  int n_cmp_clk;                       // CMP_CLK changes since reset release
  int n_gclk;                          // rising edges of the FSM's gated clock since release
  logic [6:0] trial_got [0:15];
  bit en_at_eval;                      // CMP_EN was high at every evaluation

  always @(posedge CLK) if (rec) n_edges++;
  always @(posedge DONE) if (rec && DONE === 1'b1 && done_edge < 0) done_edge = n_edges;
  always @(CMP_CLK) if (rec) n_cmp_clk++;
  always @(posedge dut.gclk) if (rec) n_gclk++;
  always @(posedge CMP_CLK)
    if (rec) begin
      if (n_eval < 16) trial_got[n_eval] = TRIM;
      if (CMP_EN !== 1'b1) en_at_eval = 1'b0;
      n_eval++;
    end

  // TRIM_N is TRIM's complement at every falling clock edge, once the bench has reset the FSM
  bit armed;
  always @(negedge CLK)
    if (armed) check(!$isunknown(TRIM) && TRIM_N === ~TRIM,
                     $sformatf("TRIM_N %b is not ~TRIM %b", TRIM_N, TRIM));

  task automatic tick;                 // to just after the next rising clock edge
    @(posedge CLK);
    #1;
  endtask

  task automatic edge_any;             // to just after the next clock edge, either way
    @(CLK);
    #1;
  endtask

  // reset asserted now (asynchronous): the registered outputs go to their reset values at once
  task automatic assert_reset;
    RST_N = 1'b0;
    #1;
    check(TRIM === 7'd64 && TRIM_N === 7'd63 && DONE === 1'b0 && CMP_EN === 1'b0,
          $sformatf("at once after RST_N fell: TRIM %b TRIM_N %b DONE %b CMP_EN %b",
                    TRIM, TRIM_N, DONE, CMP_EN));
  endtask

  // reset held for three clocks (the clock running): reset values, comparator clock low
  task automatic hold_reset;
    repeat (3) tick();
    check(TRIM === 7'd64 && TRIM_N === 7'd63 && DONE === 1'b0 && CMP_EN === 1'b0 &&
          CMP_CLK === 1'b0,
          $sformatf("reset held 3 clocks: TRIM %b TRIM_N %b DONE %b CMP_EN %b CMP_CLK %b",
                    TRIM, TRIM_N, DONE, CMP_EN, CMP_CLK));
  endtask

  int done_clks;                       // rising CLK edges from reset release to DONE
  int n_search;                        // full searches run
  int n_inside, n_low, n_high;         // of them: threshold inside the range, below, above

  // One search at offset off, from reset held: release mid-way through CLK low, then either a
  // full search with all its checks (cut < 0), or reset asserted again after cut rising edges
  // (mid-way through CLK high when cut is odd, through CLK low when even, before any edge at 0).
  task automatic search(input real off, input string what, input int cut);
    offset_v = off;
    label = what;
    exp_code = replay(off);
    n_edges = 0; done_edge = -1; n_eval = 0; n_cmp_clk = 0; n_gclk = 0; en_at_eval = 1'b1;
    @(negedge CLK);
    #(T_CLK / 4.0);
    rec = 1'b1;
    RST_N = 1'b1;
    if (cut >= 0) begin
      repeat (cut) tick();
      if (cut == 0) #(T_CLK / 8.0);
      else if (cut % 2) #(T_CLK / 4.0 - 1.0);
      else #(3.0 * T_CLK / 4.0 - 1.0);
      rec = 1'b0;
      assert_reset();
      hold_reset();
    end else begin
      full_search(off);
    end
  endtask

  // the rest of a full search, from reset release: its checks, then the clock stopped after
  // DONE, then reset asserted and held for the next search
  task automatic full_search(input real off);
    logic [6:0] held;
    string msg;
    int c0, g0;
    bit stop_high;
    // to DONE, at most MAX_CLKS clocks
    while (done_edge < 0 && n_edges < MAX_CLKS) tick();
    check(done_edge == done_clks,
          $sformatf("DONE after %0d clocks from reset release, expected %0d (-1: never)",
                    done_edge, done_clks));
    check(TRIM === exp_code, "the code differs from the replayed search");
    // the codes tried, in order, and the comparator biased at each evaluation
    check(n_eval == 7, $sformatf("%0d comparator evaluations, expected 7", n_eval));
    for (int i = 0; i < 7 && i < n_eval; i++)
      check(trial_got[i] === trial_exp[i],
            $sformatf("evaluation %0d at code %0d, the replay tried %0d",
                      i, trial_got[i], trial_exp[i]));
    check(en_at_eval, "CMP_EN low at an evaluation");
    // the code against the loop itself: inside the range FB(code) < VREF + offset < FB(code + 1)
    if (fb(off, 7'd0) < CMP_OFFSET && CMP_OFFSET < fb(off, 7'd127)) begin
      n_inside++;
      if (TRIM === 7'd127) msg = "code 127 inside the range, where FB(127) is above the threshold";
      else msg = $sformatf("FB - VREF - cmp offset %+.4f mV at the code, %+.4f mV at code + 1: %s",
                           (fb(off, TRIM) - CMP_OFFSET) * 1.0e3,
                           (fb(off, TRIM + 7'd1) - CMP_OFFSET) * 1.0e3,
                           "the threshold is not between them");
      check(!$isunknown(TRIM) && TRIM != 7'd127 &&
            fb(off, TRIM) < CMP_OFFSET && CMP_OFFSET < fb(off, TRIM + 7'd1), msg);
    end else if (CMP_OFFSET <= fb(off, 7'd0)) begin
      n_low++;
      check(TRIM === 7'd0, "FB above the threshold at every code, but the code is not 0");
    end else begin
      n_high++;
      check(TRIM === 7'd127, "FB below the threshold at every code, but the code is not 127");
    end
    // after DONE: held for many clock edges; comparator off, its clock and the FSM's still
    held = TRIM;
    c0 = n_cmp_clk;
    g0 = n_gclk;
    repeat (HOLD_EDGES) begin
      edge_any();
      check(DONE === 1'b1 && CMP_EN === 1'b0 && CMP_CLK === 1'b0 &&
            TRIM === held && TRIM_N === ~held,
            $sformatf("after DONE: DONE %b CMP_EN %b CMP_CLK %b TRIM %b TRIM_N %b",
                      DONE, CMP_EN, CMP_CLK, TRIM, TRIM_N));
    end
    check(n_cmp_clk == c0, $sformatf("CMP_CLK changed %0d times after DONE", n_cmp_clk - c0));
    check(n_gclk == g0, $sformatf("the FSM's gated clock rose %0d times after DONE",
                                  n_gclk - g0));
    // the clock stopped, low or high by turns
    n_search++;
    stop_high = n_search % 2;
    if (stop_high) @(posedge CLK);
    else @(negedge CLK);
    clk_on = 1'b0;
    #(STOP_NS);
    msg = stop_high ? "high" : "low";
    check(DONE === 1'b1 && CMP_EN === 1'b0 && CMP_CLK === 1'b0 && n_cmp_clk == c0 &&
          TRIM === held && TRIM_N === ~held,
          $sformatf("clock stopped %0s %0.0f us after DONE: DONE %b CMP_EN %b CMP_CLK %b TRIM %b",
                    msg, STOP_NS / 1.0e3, DONE, CMP_EN, CMP_CLK, TRIM));
    rec = 1'b0;
    // the next reset: while the clock is still stopped after a stop low, else once it runs
    if (!stop_high) assert_reset();
    clk_on = 1'b1;
    if (stop_high) begin
      @(negedge CLK);
      #(T_CLK / 4.0);
      assert_reset();
    end
    hold_reset();
  endtask

  int seed = SEED;

  // an offset on the grid, CMP_OFFSET + (k + f) * STEP with f in 0.1 .. 0.9, drawn again (fixed
  // seed) until every decision of its search keeps MARGIN
  function automatic real grid_offset(input int k);
    real f, off;
    int r;
    for (int tries = 0; tries < 50; tries++) begin
      r = $random(seed) & 32'h7fff_ffff;
      f = 0.1 + 0.8 * (r % 100000) / 100000.0;
      off = CMP_OFFSET + (k + f) * STEP;
      if (margin(off) >= MARGIN) return off;
    end
    $display("FAIL bench: no offset near grid point %0d keeps %.1f step of margin", k, MARGIN);
    n_fail++;
    return off;
  endfunction

  real far [0:3];
  real off_a, off_b;

  initial begin
    CLK = 1'b0;
    CMP = 1'b0;                        // the comparator's output before its first evaluation
    clk_on = 1'b1;
    rec = 1'b0;
    armed = 1'b0;
    label = "start";
    offset_v = 0.0;
    exp_code = 7'd64;
    // DONE's clock: the synchroniser's two edges (the FSM is still in reset at the second),
    // WAIT_CLKS edges of wait, then BIT_CLKS edges a bit, the last of them deciding the bit
    done_clks = SYNC_STAGES + dut.WAIT_CLKS + 7 * dut.BIT_CLKS;
    $display("fsm_tb: STEP %.3f mV, CMP_OFFSET %+.3f mV, weights %g %g %g %g %g %g %g",
             STEP * 1.0e3, CMP_OFFSET * 1.0e3, W0, W1, W2, W3, W4, W5, W6);
    $display("fsm_tb: DONE expected %0d clocks after reset release (%0d + %0d + 7 x %0d)",
             done_clks, SYNC_STAGES, dut.WAIT_CLKS, dut.BIT_CLKS);
    check(dut.FB_RISES_WITH_CODE == 1, "the RTL's FB_RISES_WITH_CODE is not the loop's sign");
    // power-up: RST_N from unknown to low, the FSM's registers unknown until then
    #1 RST_N = 1'b0;
    repeat (4) tick();
    armed = 1'b1;
    hold_reset();

    // across and beyond the trim range
    for (int k = -72; k <= 71; k++)
      search(grid_offset(k), $sformatf("grid k = %0d", k), -1);
    far[0] = CMP_OFFSET - 150.0 * STEP;
    far[1] = CMP_OFFSET + 150.0 * STEP;
    far[2] = -0.5;
    far[3] = 0.5;
    for (int i = 0; i < 4; i++) search(far[i], $sformatf("far %0d", i), -1);

    // a reset at every clock of a search (and just past DONE), then a full search at another
    // offset, which must be right
    for (int cut = 0; cut <= done_clks + 1; cut++) begin
      off_a = grid_offset(cut - 40);
      off_b = grid_offset(37 - 3 * cut);
      search(off_a, $sformatf("reset after %0d clocks", cut), cut);
      search(off_b, $sformatf("full search after the reset at %0d clocks", cut), -1);
    end

    armed = 1'b0;
    $display("fsm_tb: %0d full searches: %0d inside the trim range, %0d beyond code 0, %0d beyond code 127",
             n_search, n_inside, n_low, n_high);
    $display("checks = %0d", n_checks);
    $display("failures = %0d", n_fail);
    $display("done");
    $finish;
  end

  // a run past this is stuck: no figure, so the command fails
  initial begin
    #(100.0e6);
    $display("fsm_tb: watchdog: still running after 100 ms of simulated time");
    $finish;
  end
endmodule
