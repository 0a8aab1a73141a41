// sar_fsm: start-up offset search of kitreg

module sar_fsm #(
    parameter int unsigned BIT_CLKS  = 2,   // clocks a bit: 2 at 2 MHz leaves 750 ns to settle
    parameter int unsigned WAIT_CLKS = 8,   // clocks after reset release before the first decision
    parameter bit FB_RISES_WITH_CODE = 1'b1
) (
    input  logic       CLK,      // 2 MHz from outside, logic level
    input  logic       RST_N,    // from por: asynchronous assert, released here synchronously
    input  logic       CMP,      // comparator: 1 when FB > VREF, held between evaluations
    output logic [6:0] TRIM,     // trim code to the DAC's switches
    output logic [6:0] TRIM_N,   // its complement (each bit's switch pair)
    output logic       CMP_CLK,  // comparator clock: high = evaluate
    output logic       CMP_EN,   // comparator bias enable
    output logic       DONE      // calibration done
);
  localparam int unsigned CW = (WAIT_CLKS > BIT_CLKS) ? $clog2(WAIT_CLKS) : $clog2(BIT_CLKS);

  logic       rst_meta, rst_sync;          // reset synchroniser
  logic       gclk;                        // CLK, stopped after DONE
  logic       waiting;                     // in the wait after reset release
  logic [CW-1:0] cnt;                      // clocks into the wait or the current bit
  logic [2:0] bit_idx;                     // bit under decision
  logic [6:0] code;
  logic       done_q, cmp_en_q, eval_q;
  logic       clk_b;
  logic       cmp_clk_g;                   // the comparator's gated clock, before CMP_EN

  // Clock gates: latch-based, so no register clock or comparator clock can glitch.
  sar_fsm_cg u_cg_main (.clk(CLK), .gate(~done_q), .gclk(gclk));
  assign clk_b = ~CLK;
  sar_fsm_cg u_cg_cmp (.clk(clk_b), .gate(eval_q), .gclk(cmp_clk_g));
  // The gate's latch loads only while CLK is high, so with CLK held low from power-up it
  // keeps an unknown state; CMP_EN (reset low, changed only while CLK is high) holds
  // CMP_CLK low until then, and no pulse is cut short by it.
  assign CMP_CLK = cmp_clk_g & cmp_en_q;

  // Reset synchroniser: asynchronous assert, release on the second clock edge.
  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      rst_meta <= 1'b0;
      rst_sync <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_sync <= rst_meta;
    end
  end

  wire last_wait = (cnt == CW'(WAIT_CLKS - 1));
  wire last_bit_clk = (cnt == CW'(BIT_CLKS - 1));
  wire keep = FB_RISES_WITH_CODE ? ~CMP : CMP;

  always_ff @(posedge gclk or negedge rst_sync) begin
    if (!rst_sync) begin
      waiting  <= 1'b1;
      cnt      <= '0;
      bit_idx  <= 3'd6;
      code     <= 7'b100_0000;               // mid code 64: the first trial
      done_q   <= 1'b0;
      cmp_en_q <= 1'b0;
      eval_q   <= 1'b0;
    end else if (waiting) begin
      cmp_en_q <= 1'b1;                      // comparator biased through the wait
      cnt      <= last_wait ? '0 : cnt + 1'b1;
      waiting  <= ~last_wait;
      eval_q   <= last_wait && (BIT_CLKS == 1);
    end else if (!done_q) begin
      if (last_bit_clk) begin
        cnt <= '0;
        code[bit_idx] <= keep;
        if (bit_idx == 3'd0) begin
          done_q   <= 1'b1;
          cmp_en_q <= 1'b0;
          eval_q   <= 1'b0;
        end else begin
          code[bit_idx - 3'd1] <= 1'b1;      // next trial bit
          bit_idx <= bit_idx - 3'd1;
          eval_q  <= (BIT_CLKS == 1);
        end
      end else begin
        cnt    <= cnt + 1'b1;
        eval_q <= (cnt == CW'(BIT_CLKS - 2)); // the bit's last clock evaluates
      end
    end
  end

  assign TRIM   = code;
  assign TRIM_N = ~code;
  assign CMP_EN = cmp_en_q;
  assign DONE   = done_q;
endmodule

// Latch-based clock gate: gclk = clk while gate, as latched during clk low. Synthesis takes the
// kit's gate cell (SYNTHESIS defined by the flow's script); simulation the same function.
module sar_fsm_cg (
    input  logic clk,
    input  logic gate,
    output logic gclk
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_lgcp (.GCLK(gclk), .CLK(clk), .GATE(gate));
`else
  logic gate_l;
  always_latch if (!clk) gate_l = gate;
  assign gclk = clk & gate_l;
`endif
endmodule
