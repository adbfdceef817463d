// Self-checking bench for betal_cal around a behavioural tank

`timescale 1ns / 1ps

module betal_cal_tb;

  localparam int  TARGET        = 146;
  localparam real CLK_PERIOD    = 20.0;
  localparam real WINDOW_NS     = 320.0;
  localparam real STARTUP_NS    = 100.0;
  localparam int  DONE_EDGE     = 118;
  localparam int  CAL_EN_EDGE   = 3;
  localparam int  MUTE_EDGE     = 9;
  localparam int  RUN_EDGES     = 133;
  localparam int  SEED          = 915;

  localparam int SQUARE_LAW = 0;
  localparam int FIXED      = 1;
  localparam int STUCK_LOW  = 2;
  localparam int STUCK_HIGH = 3;

  logic       clk;
  logic       rst_n = 1'b0;
  logic       div_clk;
  logic [2:0] q_code = 3'd0;
  logic [4:0] dac;
  logic [2:0] q;
  logic       cal_en;
  logic       mute;
  logic       done;
  logic       cal_fail;

  betal_cal #(.TARGET(TARGET)) dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .div_clk  (div_clk),
    .q_code   (q_code),
    .dac      (dac),
    .q        (q),
    .cal_en   (cal_en),
    .mute     (mute),
    .done     (done),
    .cal_fail (cal_fail)
  );

  initial clk = 1'b0;
  always #(CLK_PERIOD / 2.0) clk = ~clk;

  // Tank model
  int  tank_mode = SQUARE_LAW;
  real tank_f0 = 915e6;

  function automatic real tank_frequency(input int code);
    if (tank_mode == FIXED) return tank_f0;
    return tank_f0 * $sqrt((18.0 + code) / 34.0);
  endfunction

  // Half period of div_clk, rounded to the 1 ps time precision
  function automatic real half_period_ns(input int code);
    real half_ps;
    half_ps = 1.0e12 / (2.0 * tank_frequency(code) / 4.0);
    return $rtoi(half_ps + 0.5) / 1000.0;
  endfunction

  // Half-cycles in one window, before any saturation
  function automatic real nominal_count(input int code);
    if (tank_mode == STUCK_LOW || tank_mode == STUCK_HIGH) return 0.0;
    return WINDOW_NS / half_period_ns(code);
  endfunction

  // The model's delays come from the DAC code at run time
  /* verilator lint_off ZERODLY */
  always begin : tank
    div_clk = tank_mode == STUCK_HIGH;
    wait (cal_en);
    #(STARTUP_NS);
    if (tank_mode == STUCK_LOW || tank_mode == STUCK_HIGH) wait (!cal_en);
    else while (cal_en) #(half_period_ns(int'(dac))) div_clk = ~div_clk;
  end
  /* verilator lint_on ZERODLY */

  // Expected result
  // A count can land on either side of TARGET when the nominal count lies
  // between TARGET and TARGET + 1, so both codes are accepted then.
  function automatic int expected_code(input real limit);
    int code;
    code = 0;
    for (int c = 0; c < 32; c++)
      if (nominal_count(c) <= limit) code = c;
    return code;
  endfunction

  // Bookkeeping
  int failures = 0;
  int checks = 0;
  int seed = SEED;

  task automatic check(input bit ok, input string name, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, what);
    end
  endtask

  function automatic bit reset_values(input logic [2:0] code_q);
    return dac == 5'b10000 && q == code_q && !cal_en && !mute && !done && !cal_fail;
  endfunction

  function automatic bit is_decision_edge(input int index);
    return index == 34 || index == 55 || index == 76 || index == 97 || index == 118;
  endfunction

  // One calibration run
  task automatic run_case(input string name, input int mode, input real frequency,
                          input logic [2:0] code_q, input bit expect_fail,
                          input bit check_counts);
    int   strict_code, loose_code, step, min_count;
    real  release_offset, nominal;
    bit   ok_reset, ok_cal_en, ok_mute, ok_done, ok_q, ok_dac_steps, ok_counts, ok_fail;
    logic [4:0] dac_before;
    string detail_cal_en, detail_mute, detail_done, detail_q, detail_dac, detail_counts;
    int   count_read, low, high;

    tank_mode   = mode;
    tank_f0     = frequency;
    q_code      = code_q;
    strict_code = expected_code(TARGET);
    loose_code  = expected_code(TARGET + 1.0 - 1.0e-9);

    ok_reset = 1'b1; ok_cal_en = 1'b1; ok_mute = 1'b1; ok_done = 1'b1;
    ok_q = 1'b1; ok_dac_steps = 1'b1; ok_counts = 1'b1; ok_fail = 1'b1;
    detail_cal_en = ""; detail_mute = ""; detail_done = ""; detail_q = "";
    detail_dac = ""; detail_counts = "";
    min_count = 255;

    // Reset, released at a fixed-seed phase within the cycle
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1 ok_reset = reset_values(code_q);
    release_offset = 2.0 + ($urandom(seed) % 17);
    seed = seed + 1;
    /* verilator lint_off ZERODLY */
    #(release_offset - 1.0) rst_n = 1'b1;
    /* verilator lint_on ZERODLY */
    check(ok_reset, name, "outputs at their reset values");

    // Cycle by cycle after release
    dac_before = dac;
    step = 0;
    for (int index = 1; index <= RUN_EDGES; index++) begin
      @(posedge clk);

      if (is_decision_edge(index)) begin
        count_read = int'(dut.count_sum);
        if (count_read < min_count) min_count = count_read;
        nominal = nominal_count(int'(dac));
        if (nominal >= 256.0) begin
          low  = 254;
          high = 254;
        end else begin
          low  = $rtoi(nominal);
          high = (nominal > low) ? low + 1 : low;
        end
        if (check_counts && (count_read < low || count_read > high)) begin
          ok_counts = 1'b0;
          $sformat(detail_counts, "code %0d counted %0d, expected %0d to %0d",
                   dac, count_read, low, high);
        end
      end

      #5;
      if (cal_en !== (index >= CAL_EN_EDGE && index < DONE_EDGE)) begin
        ok_cal_en = 1'b0;
        $sformat(detail_cal_en, "cal_en %b after edge %0d", cal_en, index);
      end
      if (mute !== (index >= MUTE_EDGE && index < DONE_EDGE)) begin
        ok_mute = 1'b0;
        $sformat(detail_mute, "mute %b after edge %0d", mute, index);
      end
      if (done !== (index >= DONE_EDGE)) begin
        ok_done = 1'b0;
        $sformat(detail_done, "done %b after edge %0d", done, index);
      end
      if (q !== ((index >= CAL_EN_EDGE && index < DONE_EDGE) ? 3'd4 : code_q)) begin
        ok_q = 1'b0;
        $sformat(detail_q, "q %0d after edge %0d", q, index);
      end

      // The DAC moves only at a decision, and then shows the next trial bit
      if (is_decision_edge(index) && index < DONE_EDGE) begin
        step++;
        if (dac[4 - step] !== 1'b1 || (dac & ((5'd1 << (4 - step)) - 5'd1)) != 5'd0
            || (dac >> (6 - step)) != (dac_before >> (6 - step))) begin
          ok_dac_steps = 1'b0;
          $sformat(detail_dac, "dac %b after edge %0d", dac, index);
        end
      end else if (index < DONE_EDGE && dac !== dac_before) begin
        ok_dac_steps = 1'b0;
        $sformat(detail_dac, "dac %b moved after edge %0d", dac, index);
      end
      if (index >= DONE_EDGE && cal_fail !== expect_fail) ok_fail = 1'b0;
      if (index < DONE_EDGE && cal_fail !== 1'b0) ok_fail = 1'b0;
      dac_before = dac;
    end

    check(ok_cal_en, name, detail_cal_en);
    check(ok_mute, name, detail_mute);
    check(ok_done, name, detail_done);
    check(ok_q, name, detail_q);
    check(ok_dac_steps, name, detail_dac);
    check(ok_counts, name, detail_counts);
    check(ok_fail, name, $sformatf("cal_fail %b, expected %b", cal_fail, expect_fail));
    check(int'(dac) == strict_code || int'(dac) == loose_code, name,
          $sformatf("final code %0d, expected %0d", dac, strict_code));

    // Filter mode follows the pins
    q_code = ~code_q;
    #1 check(q == ~code_q && done && !cal_en && !mute, name, "q does not follow q_code after done");

    $display("%-16s tank %8.2f MHz  code %2d (expected %2d)  lowest count %3d  cal_fail %b",
             name, frequency / 1e6, dac, strict_code, min_count, cal_fail);
  endtask

  // Reset in the middle of the search
  task automatic run_abort(input string name, input int abort_edge);
    tank_mode   = SQUARE_LAW;
    tank_f0     = 915e6;
    q_code      = 3'd6;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #10 rst_n = 1'b1;
    repeat (abort_edge) @(posedge clk);
    #7 rst_n = 1'b0;
    #1 check(reset_values(3'd6), name, "outputs not at reset values right after rst_n falls");
  endtask

  initial begin
    // Square law, final codes across the range
    run_case("code_0",        SQUARE_LAW, 1241e6, 3'd0, 1'b0, 1'b1);
    run_case("code_1",        SQUARE_LAW, 1209e6, 3'd1, 1'b0, 1'b1);
    run_case("code_4",        SQUARE_LAW, 1126e6, 3'd2, 1'b0, 1'b1);
    run_case("code_8",        SQUARE_LAW, 1037e6, 3'd3, 1'b0, 1'b1);
    run_case("code_13",       SQUARE_LAW,  951e6, 3'd4, 1'b0, 1'b1);
    run_case("code_16",       SQUARE_LAW,  909e6, 3'd5, 1'b0, 1'b1);
    run_case("code_19",       SQUARE_LAW,  872e6, 3'd6, 1'b0, 1'b1);
    run_case("code_24",       SQUARE_LAW,  819e6, 3'd7, 1'b0, 1'b1);
    run_case("code_28",       SQUARE_LAW,  783e6, 3'd0, 1'b0, 1'b1);
    run_case("code_31",       SQUARE_LAW,  759e6, 3'd1, 1'b0, 1'b1);

    // Ideal code beyond either end
    run_case("below_range",   SQUARE_LAW,  600e6, 3'd2, 1'b0, 1'b1);
    run_case("above_range",   SQUARE_LAW, 1500e6, 3'd3, 1'b0, 1'b1);
    run_case("f31_at_1g5",    SQUARE_LAW, 1249.5e6, 3'd4, 1'b0, 1'b1);

    // Highest tank frequency and beyond, where both counters saturate
    run_case("tank_1g5",      FIXED,      1500e6, 3'd5, 1'b0, 1'b1);
    run_case("tank_2g",       FIXED,      2000e6, 3'd6, 1'b0, 1'b1);

    // No or too little oscillation
    run_case("stuck_low",     STUCK_LOW,     0.0, 3'd7, 1'b1, 1'b1);
    run_case("stuck_high",    STUCK_HIGH,    0.0, 3'd0, 1'b1, 1'b1);

    // At 10 MHz on div_clk the count is still moving when it is read, so only
    // cal_fail and the final code are checked here.
    run_case("tank_40m",      FIXED,        40e6, 3'd1, 1'b1, 1'b0);

    // A reset during the search, then a clean run
    run_abort("abort",        60);
    run_case("after_abort",   SQUARE_LAW,  872e6, 3'd2, 1'b0, 1'b1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
