// ============================================================================
// tb_ribit_ctrl.sv -- self-checking testbench for the conversion logic
// ============================================================================

`timescale 1ns / 1ps

module tb_ribit_ctrl;

  localparam real REF_PERIOD  = 20000.0;
  localparam int  COARSE_FULL = 4095;
  localparam int  FINE_FULL   = 32767;
  localparam int  DEPTH       = 64;

  logic        clk_ref;
  logic        rst_n;
  logic        range;
  logic        cco_clk;
  logic [14:0] code;
  logic        valid;

  int failures = 0;

  ribit_ctrl dut (
    .clk_ref (clk_ref),
    .rst_n   (rst_n),
    .range   (range),
    .cco_clk (cco_clk),
    .code    (code),
    .valid   (valid)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // Every bit of code and valid is compared with x and z on its own, so that
  // one undriven or unreset bit fails wherever it sits in the vector.
  function automatic string unknown_bits();
    string names;
    names = "";
    for (int i = 14; i >= 0; i--)
      if (code[i] === 1'bx || code[i] === 1'bz) names = {names, $sformatf(" code[%0d]", i)};
    if (valid === 1'bx || valid === 1'bz) names = {names, " valid"};
    return names;
  endfunction

  // ==========================================================================
  // Stimulus clocks
  // ==========================================================================

  // reference clock, rising at 10, 30, 50 us
  initial begin
    clk_ref = 1'b0;
    #(REF_PERIOD / 2);
    forever begin
      clk_ref = 1'b1;
      #(REF_PERIOD / 2);
      clk_ref = 1'b0;
      #(REF_PERIOD / 2);
    end
  end

  // CCO clock
  real cco_period    = 12.5;
  int  cco_edges     = 0;
  int  period_change = 0;

  initial begin
    cco_clk = 1'b0;
    #3.137;
    forever begin
      #(cco_period / 2.0) cco_clk = 1'b1;
      #(cco_period / 2.0) cco_clk = 1'b0;
    end
  end

  always @(posedge cco_clk) cco_edges++;

  task automatic set_cco(input real frequency_mhz);
    cco_period = 1000.0 / frequency_mhz;
    period_change++;
  endtask

  // ==========================================================================
  // Reference model
  // ==========================================================================
  // A window opens on the third rising clk_ref edge after rst_n rises and
  // then every one or eight periods. Its result is due on the falling edge
  // 10 us after it closes. Each expected count is the number of CCO rising
  // edges between the window's two boundaries.

  int  model_edges_since_release = 0;
  bit  model_running             = 1'b0;
  bit  model_fine                = 1'b0;
  int  model_periods_left        = 0;
  int  model_start_edges         = 0;
  int  model_start_change        = 0;
  real model_start_period        = 0.0;

  real due_time  [DEPTH];
  int  due_count [DEPTH];
  int  due_ideal [DEPTH];
  bit  due_fine  [DEPTH];
  int  head = 0;
  int  tail = 0;

  always @(negedge rst_n) begin
    model_edges_since_release = 0;
    model_running             = 1'b0;
    head                      = tail;
  end

  always @(posedge clk_ref) begin
    if (rst_n === 1'b1) begin
      model_edges_since_release++;
      if (model_running) model_periods_left--;
      if (model_edges_since_release >= 3 && (!model_running || model_periods_left == 0)) begin
        if (model_running) begin
          int full;
          int measured;
          full     = model_fine ? FINE_FULL : COARSE_FULL;
          measured = cco_edges - model_start_edges;
          due_time[tail % DEPTH]  = $realtime + REF_PERIOD / 2;
          due_count[tail % DEPTH] = measured > full ? full : measured;
          due_fine[tail % DEPTH]  = model_fine;
          if (period_change == model_start_change) begin
            real ideal;
            ideal = (model_fine ? 8.0 : 1.0) * REF_PERIOD / model_start_period;
            due_ideal[tail % DEPTH] = ideal > full ? full : $rtoi(ideal + 0.5);
          end else begin
            due_ideal[tail % DEPTH] = -1;
          end
          tail++;
        end
        model_running      = 1'b1;
        model_fine         = range;
        model_periods_left = range ? 8 : 1;
        model_start_edges  = cco_edges;
        model_start_change = period_change;
        model_start_period = cco_period;
      end
    end
  end

  // ==========================================================================
  // Checkers
  // ==========================================================================

  // unknown outputs after the first reset
  bit  reset_seen = 1'b0;
  real last_negedge = -1.0;
  real last_reset   = -1.0;

  always @(negedge clk_ref) last_negedge = $realtime;
  always @(negedge rst_n)   last_reset   = $realtime;

  always @(code or valid) begin
    if (reset_seen && unknown_bits() != "")
      fail($sformatf("unknown output bits:%s", unknown_bits()));
    if (reset_seen && $realtime != last_negedge && $realtime != last_reset)
      fail($sformatf("output moved away from a falling clk_ref edge (code=%0d valid=%b)", code, valid));
  end

  // update log for the timeline checks
  real update_time [1024];
  int  update_code [1024];
  int  updates = 0;
  real valid_rise = -1.0;
  real valid_width [1024];
  int  pulses = 0;

  always @(posedge valid) valid_rise = $realtime;
  always @(negedge valid)
    if (valid_rise >= 0.0 && last_reset != $realtime) begin
      valid_width[pulses] = $realtime - valid_rise;
      pulses++;
    end

  // result at every falling clk_ref edge
  logic [14:0] held_code = '0;

  always @(negedge clk_ref) begin
    #1;
    if (reset_seen && rst_n === 1'b1) begin
      if (head != tail && due_time[head % DEPTH] == last_negedge) begin
        int expected;
        int ideal;
        expected = due_count[head % DEPTH];
        ideal    = due_ideal[head % DEPTH];
        head++;
        update_time[updates] = last_negedge;
        update_code[updates] = code;
        updates++;
        if (valid !== 1'b1)
          fail("valid low when a result is due");
        if (unknown_bits() != "" || code > expected + 1 || code + 1 < expected)
          fail($sformatf("code %0d, edges in window %0d", code, expected));
        if (ideal >= 0 && (code > ideal + 1 || code + 1 < ideal))
          fail($sformatf("code %0d, f*W %0d", code, ideal));
        if (expected >= (due_fine[(head - 1) % DEPTH] ? FINE_FULL : COARSE_FULL) && code != expected)
          fail($sformatf("code %0d, saturation at %0d", code, expected));
        held_code = code;
      end else begin
        if (valid !== 1'b0)
          fail("valid high with no result due");
        if (code !== held_code)
          fail($sformatf("code changed to %0d with no result due", code));
      end
    end
  end

  function automatic int update_at(input real time_us);
    for (int i = 0; i < updates; i++)
      if (update_time[i] == time_us * 1000.0) return i;
    return -1;
  endfunction

  function automatic int updates_between(input real from_us, input real to_us);
    int n = 0;
    for (int i = 0; i < updates; i++)
      if (update_time[i] > from_us * 1000.0 && update_time[i] < to_us * 1000.0) n++;
    return n;
  endfunction

  task automatic expect_code(input real time_us, input int target, input string label);
    int index;
    index = update_at(time_us);
    if (index < 0)
      fail($sformatf("%s: no result at %0.1f us", label, time_us));
    else if (update_code[index] > target + 1 || update_code[index] + 1 < target)
      fail($sformatf("%s: code %0d at %0.1f us, expected %0d +-1", label, update_code[index], time_us, target));
  endtask

  task automatic expect_exact(input real time_us, input int target, input string label);
    int index;
    index = update_at(time_us);
    if (index < 0)
      fail($sformatf("%s: no result at %0.1f us", label, time_us));
    else if (update_code[index] != target)
      fail($sformatf("%s: code %0d at %0.1f us, expected %0d", label, update_code[index], time_us, target));
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  task automatic at_us(input real time_us);
    #(time_us * 1000.0 - $realtime);
  endtask

  bit seen_7ff = 1'b0;
  bit seen_800 = 1'b0;

  initial begin
    rst_n = 1'b1;
    range = 1'b0;

    // reset with clocks running
    #1 rst_n = 1'b0;
    #1 reset_seen = 1'b1;
    if (unknown_bits() != "")
      fail($sformatf("unknown output bits in reset:%s", unknown_bits()));
    if (code !== 15'd0 || valid !== 1'b0)
      fail($sformatf("outputs not cleared in reset: code=%b valid=%b", code, valid));

    // coarse then fine after release
    at_us(4.0);   rst_n = 1'b1;
    at_us(60.0);  range = 1'b1;
    at_us(150.0); range = 1'b0;
    at_us(265.0);
    expect_code(80.0, 1600, "first coarse result after reset");
    expect_code(240.0, 12800, "first fine result after a range change");
    expect_code(260.0, 1600, "coarse result after a change in mid-window");
    if (updates_between(0.0, 80.0) != 0)   fail("result before 80 us");
    if (updates_between(80.0, 240.0) != 0) fail("result between 80 and 240 us, fine window cut");
    if (pulses < 1 || valid_width[0] != REF_PERIOD)
      fail($sformatf("valid pulse of %0.3f us, expected one reference period", pulses < 1 ? 0.0 : valid_width[0] / 1000.0));

    // coarse across 0x7ff to 0x800
    at_us(265.0); set_cco(102.375);
    at_us(405.0);
    for (int t = 300; t <= 400; t += 20) begin
      int index;
      index = update_at(t);
      if (index >= 0 && update_code[index] == 2047) seen_7ff = 1'b1;
      if (index >= 0 && update_code[index] == 2048) seen_800 = 1'b1;
      expect_code(t, 2048, "coarse near 0x800");
    end
    if (!(seen_7ff && seen_800)) fail("coarse codes did not cover both 0x7ff and 0x800");

    // fast corner frequency, then coarse saturation
    set_cco(117.0);
    at_us(445.0); expect_code(440.0, 2340, "coarse at 117 MHz");
    set_cco(250.0);
    at_us(485.0); expect_exact(480.0, COARSE_FULL, "coarse saturation");

    // fine saturation, then fine across 0x3fff to 0x4000
    range = 1'b1;
    at_us(645.0); set_cco(102.4);
    at_us(665.0); expect_exact(660.0, FINE_FULL, "fine saturation");
    at_us(825.0); expect_code(820.0, 16384, "fine near 0x4000");
    if (updates_between(660.0, 820.0) != 0) fail("result inside a fine window");

    // reset in mid-window, released just before a clk_ref edge
    range = 1'b0;
    at_us(845.0);
    if (pulses < 2 || valid_width[pulses - 1] != REF_PERIOD)
      fail("fine valid pulse not one reference period");
    set_cco(80.0);
    rst_n = 1'b0;
    #0.5;
    if (unknown_bits() != "")
      fail($sformatf("unknown output bits in a second reset:%s", unknown_bits()));
    if (code !== 15'd0 || valid !== 1'b0)
      fail("outputs not cleared by an asynchronous reset");
    held_code = '0;
    at_us(849.9995); rst_n = 1'b1;
    at_us(925.0);
    if (updates_between(845.0, 920.0) != 0) fail("result before the third edge after release");
    expect_code(920.0, 1600, "first coarse result after a second reset");

    $display("%0d results checked", updates);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
