// fsm_reset_tb: reset test of sar_fsm (Icarus Verilog, -g2012). Run by benches/fsm.py (mode
// reset). The RTL has no initial values, so every register starts unknown (X) as Icarus
// leaves it; CMP is always driven 0 or 1. Three copies of the FSM, each from power-up:
//   A  CLK running from the start
//   B  CLK not started: held low until 4 us
//   C  CLK not started: held high until 4 us
// RST_N goes from unknown to low at 1 ns (asynchronous) and is released at 7.125 us. Every
// output bit (TRIM, TRIM_N, CMP_CLK, CMP_EN, DONE: 17) is sampled every 50 ns and at each
// change of an output, in three phases:
//   0  reset held, the clock as at power-up (1.5 to 4 us)
//   1  reset held, the clock running in every copy (5.5 to 7 us)
//   2  from reset release through the whole search, DONE, 64 clock edges more, and 5 us with
//      the clock stopped
// A bit unknown (X or Z) at any sample of a phase counts once for that copy and phase; each
// prints 'FAIL ...'. The end prints 'checks = N' (output bits sampled), 'unknown_outputs = N'
// and 'done'. A copy whose search does not reach DONE voids the run (no figure).
`timescale 1ns / 1ps

module fsm_reset_tb;
  localparam real T_CLK = 500.0;       // ns: the 2 MHz clock
  localparam logic [6:0] CODE = 7'd37; // the stand-in comparator's threshold code
  localparam int MAX_CLKS = 200;       // DONE must come by then (a limit by count)
  localparam int N = 3;                // copies: A, B, C

  logic [N-1:0] clk, rst_n, cmp, clk_on;
  wire [N-1:0][6:0] trim, trim_n;
  wire [N-1:0] cmp_clk, cmp_en, done;

  for (genvar i = 0; i < N; i++) begin : g
    sar_fsm dut (.CLK(clk[i]), .RST_N(rst_n[i]), .CMP(cmp[i]), .TRIM(trim[i]),
                 .TRIM_N(trim_n[i]), .CMP_CLK(cmp_clk[i]), .CMP_EN(cmp_en[i]), .DONE(done[i]));
    // the clock: toggles every half period while clk_on, else holds its level
    always begin
      #(T_CLK / 2.0);
      if (clk_on[i]) clk[i] = ~clk[i];
    end
    // stand-in comparator: FB above VREF when the code is above CODE; always 0 or 1
    always @(posedge cmp_clk[i])
      if (cmp_clk[i] === 1'b1) cmp[i] = (trim[i] > CODE) === 1'b1;
  end

  // --- unknown output bits, by copy and phase: bit 16..10 TRIM, 9..3 TRIM_N, 2 CMP_CLK,
  // 1 CMP_EN, 0 DONE
  logic [16:0] mask [0:3*N-1];         // [copy * 3 + phase]
  int phase;
  bit sampling;
  int n_samples;

  function automatic logic [16:0] unknown_bits(input int i);
    logic [16:0] v;
    v = {trim[i], trim_n[i], cmp_clk[i], cmp_en[i], done[i]};
    for (int b = 0; b < 17; b++) unknown_bits[b] = v[b] !== 1'b0 && v[b] !== 1'b1;
  endfunction

  function automatic string bit_name(input int b);
    if (b >= 10) return $sformatf("TRIM[%0d]", b - 10);
    if (b >= 3) return $sformatf("TRIM_N[%0d]", b - 3);
    if (b == 2) return "CMP_CLK";
    if (b == 1) return "CMP_EN";
    return "DONE";
  endfunction

  function automatic string copy_name(input int i);
    case (i)
      0: return "A (CLK running)";
      1: return "B (CLK held low before start)";
      default: return "C (CLK held high before start)";
    endcase
  endfunction

  function automatic string phase_name(input int p);
    case (p)
      0: return "reset held, clock as at power-up";
      1: return "reset held, clock running";
      default: return "search after reset release";
    endcase
  endfunction

  task automatic sample;
    for (int i = 0; i < N; i++) mask[i * 3 + phase] |= unknown_bits(i);
    n_samples++;
  endtask

  always #50 if (sampling) sample();
  always @(trim, trim_n, cmp_clk, cmp_en, done) if (sampling) sample();

  // --- rising edges of each copy's CLK since release, and the edge of its DONE
  int n_edges [0:N-1];
  int done_edge [0:N-1];
  bit counting;
  for (genvar i = 0; i < N; i++) begin : cnt
    always @(posedge clk[i]) if (counting) n_edges[i]++;
    always @(posedge done[i])
      if (counting && done[i] === 1'b1 && done_edge[i] < 0) done_edge[i] = n_edges[i];
  end

  function automatic bit all_done;
    all_done = 1'b1;
    for (int i = 0; i < N; i++) if (done_edge[i] < 0) all_done = 1'b0;
  endfunction

  function automatic int fewest_edges;
    fewest_edges = n_edges[0];
    for (int i = 1; i < N; i++) if (n_edges[i] < fewest_edges) fewest_edges = n_edges[i];
  endfunction

  int unknown, count;

  initial begin
    for (int i = 0; i < 3 * N; i++) mask[i] = '0;
    for (int i = 0; i < N; i++) begin
      n_edges[i] = 0;
      done_edge[i] = -1;
    end
    sampling = 1'b0;
    counting = 1'b0;
    n_samples = 0;
    phase = 0;
    cmp = '0;                          // the comparator's output before its first evaluation
    clk = 3'b100;                      // A low and running; B held low; C held high
    clk_on = 3'b001;
    // power-up: RST_N from unknown to low
    #1 rst_n = '0;

    #1499 sampling = 1'b1;             // 1.5 us: A has had three clocks
    #2500 sampling = 1'b0;             // 4 us: the clocks of B and C start
    clk_on = '1;
    #1500 phase = 1;                   // 5.5 us: three clocks in every copy
    sampling = 1'b1;
    #1500 sampling = 1'b0;             // 7 us
    #125 phase = 2;                    // 7.125 us: release, mid-way through a clock phase
    sampling = 1'b1;
    counting = 1'b1;
    rst_n = '1;
    while (!all_done() && fewest_edges() < MAX_CLKS) #(T_CLK / 2.0);
    if (!all_done()) begin
      $display("fsm_reset_tb: a copy did not reach DONE in %0d clocks: the run is void",
               MAX_CLKS);
      $finish;
    end
    #(32.0 * T_CLK);                   // 64 clock edges after DONE
    clk_on = '0;
    #5000;                             // clocks stopped
    sampling = 1'b0;

    unknown = 0;
    for (int i = 0; i < N; i++) begin
      count = 0;
      for (int p = 0; p < 3; p++)
        for (int b = 16; b >= 0; b--)
          if (mask[i * 3 + p][b] !== 1'b0) begin
            count++;
            $display("FAIL copy %s, %s: %s unknown", copy_name(i), phase_name(p), bit_name(b));
          end
      unknown += count;
      $display("fsm_reset_tb: copy %s: DONE %0d clocks after release, code %0d, %0d unknown",
               copy_name(i), done_edge[i], trim[i], count);
    end
    $display("checks = %0d", 17 * N * n_samples);
    $display("unknown_outputs = %0d", unknown);
    $display("done");
    $finish;
  end

  // a run past this is stuck: no figure, so the command fails
  initial begin
    #(10.0e6);
    $display("fsm_reset_tb: watchdog: still running after 10 ms of simulated time");
    $finish;
  end
endmodule
