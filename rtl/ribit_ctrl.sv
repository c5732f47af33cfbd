// ============================================================================
// ribit_ctrl.sv -- windowed CCO edge counter with ping-pong counters
// ============================================================================

`timescale 1ps / 1ps

module ribit_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        range,
  input  logic        cco_clk,
  output logic [14:0] code,
  output logic        valid
);

  localparam logic [14:0] COARSE_FULL = 15'd4095;
  localparam logic [14:0] FINE_FULL   = 15'd32767;

  // ==========================================================================
  // Reference domain
  // ==========================================================================

  // reset synchroniser
  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];

  // window sequencing
  // Phase 0 gives the window to counter a and phase 1 to counter b. Reset
  // leaves phase 1, so counter b takes the edges before the first window and
  // is cleared after it like any counter that has been read. Each counter
  // keeps the range of its own window, so its full-scale check still holds
  // while the synchroniser lets the last edges of that window through after
  // the boundary.
  logic       running;
  logic       phase;
  logic       ended;
  logic       done;
  logic [2:0] period;
  logic       range_a;
  logic       range_b;
  logic       fine;
  logic       boundary;

  assign fine     = phase ? range_b : range_a;
  assign boundary = !running || !fine || period == 3'd7;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      running <= 1'b0;
      phase   <= 1'b1;
      ended   <= 1'b0;
      done    <= 1'b0;
      period  <= 3'd0;
      range_a <= 1'b0;
      range_b <= 1'b0;
    end else begin
      ended <= boundary;
      done  <= boundary && running;
      if (boundary) begin
        running <= 1'b1;
        phase   <= ~phase;
        period  <= 3'd0;
        if (phase) range_a <= range;
        else       range_b <= range;
      end else begin
        period <= period + 3'd1;
      end
    end

  // result register
  logic [14:0] count_a;
  logic [14:0] count_b;
  logic        clear_a_request;
  logic        clear_b_request;

  always_ff @(negedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      code            <= 15'd0;
      valid           <= 1'b0;
      clear_a_request <= 1'b0;
      clear_b_request <= 1'b0;
    end else begin
      valid           <= done;
      clear_a_request <= ended &  phase;
      clear_b_request <= ended & ~phase;
      if (done) code <= phase ? count_a : count_b;
    end

  // counter clears
  // A clear starts on the read edge and is cut by the phase change when its
  // counter's next window opens half a period later in coarse mode. Only one
  // input of each gate moves at a time, so the clears cannot glitch.
  logic clear_a_n;
  logic clear_b_n;

  assign clear_a_n = ref_rst_n & ~(clear_a_request &  phase);
  assign clear_b_n = ref_rst_n & ~(clear_b_request & ~phase);

  // ==========================================================================
  // CCO domain
  // ==========================================================================

  // phase synchroniser
  // No reset synchroniser runs on cco_clk. Reset sets phase 1 on both sides,
  // so the first window opens through the same two-flop handover as every
  // later one, and the gates need no reset of their own.
  logic [1:0] phase_sync;

  always_ff @(posedge cco_clk or negedge rst_n)
    if (!rst_n) phase_sync <= 2'b11;
    else        phase_sync <= {phase_sync[0], phase};

  // clock gates
  // Full scale is reached through a change of bit 0 only, so the gate closes
  // one ripple stage after the last counted edge.
  logic full_a;
  logic full_b;
  logic enable_a;
  logic enable_b;
  logic clock_a;
  logic clock_b;

  assign full_a   = range_a ? count_a == FINE_FULL : count_a[11:0] == COARSE_FULL[11:0];
  assign full_b   = range_b ? count_b == FINE_FULL : count_b[11:0] == COARSE_FULL[11:0];
  assign enable_a = ~phase_sync[1] & ~full_a;
  assign enable_b =  phase_sync[1] & ~full_b;

  ribit_clock_gate gate_a (.clk(cco_clk), .enable(enable_a), .gated(clock_a));
  ribit_clock_gate gate_b (.clk(cco_clk), .enable(enable_b), .gated(clock_b));

  // ping-pong counters
  ribit_ripple_counter #(.WIDTH(15)) counter_a (.clk(clock_a), .rst_n(clear_a_n), .count(count_a));
  ribit_ripple_counter #(.WIDTH(15)) counter_b (.clk(clock_b), .rst_n(clear_b_n), .count(count_b));

endmodule
