// Self-checking bench for betal_cal around a tank that follows the model's tank tables

`timescale 1ns / 1ps

module betal_cal_tb;

  localparam real CLK_PERIOD  = 20.0;
  localparam real WINDOW_NS   = 320.0;
  localparam real STARTUP_NS  = 100.0;
  // Outputs are read SAMPLE_NS after a clock edge and RESPONSE_NS after an input moves, which
  // leaves room for the cell delays of a gate-level netlist.
  localparam real SAMPLE_NS   = 8.0;
  localparam real RESPONSE_NS = 4.0;
  localparam int  CAL_EN_EDGE = 3;
  localparam int  MUTE_EDGE   = 9;
  localparam int  DONE_EDGE   = 118;
  localparam int  RUN_EDGES   = 133;
  localparam int  CODES       = 32;
  localparam int  COUNT_LIMIT = 254;
  localparam int  PHASES      = 8;
  localparam int  SEED        = 915;
  localparam logic [2:0] Q_CAL = 3'd4;

  localparam int CURVE      = 0;
  localparam int STUCK_LOW  = 1;
  localparam int STUCK_HIGH = 2;

  localparam int CORNERS = 4;
  localparam int TT      = 0;
  localparam int SS_COLD = 1;
  localparam int SS_HOT  = 2;
  localparam int FF_COLD = 3;

  logic       clk;
  logic       rst_n;
  logic       div_clk;
  logic [2:0] q_code = 3'd0;
  logic [4:0] dac;
  logic [2:0] q;
  logic       cal_en;
  logic       mute;
  logic       done;
  logic       cal_fail;

  // No parameter override, so the RTL runs on its own TARGET
  betal_cal dut (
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
  int   tank_kind = CURVE;
  real  tank_curve [CODES];
  real  tank_start_ns = STARTUP_NS;
  bit   phase_swept = 1'b0;
  logic oscillation;

  assign div_clk = (tank_kind == STUCK_HIGH) ? 1'b1 :
                   (tank_kind == STUCK_LOW)  ? 1'b0 : oscillation;

  // Half period of div_clk, rounded to the 1 ps time precision
  function automatic real half_period_ns(input int code);
    real half_ps;
    half_ps = 1.0e12 / (2.0 * tank_curve[code] / 4.0);
    return $rtoi(half_ps + 0.5) / 1000.0;
  endfunction

  // Half-cycles in one window, before any saturation
  function automatic real nominal_count(input int code);
    if (tank_kind != CURVE) return 0.0;
    return WINDOW_NS / half_period_ns(code);
  endfunction

  // The half period follows the DAC code at the start of each half-cycle
  always begin : tank
    oscillation = 1'b0;
    wait (cal_en === 1'b1);
    #(tank_start_ns);
    while (cal_en === 1'b1) #(half_period_ns(int'(dac))) oscillation = ~oscillation;
  end

  task automatic use_square_law(input real frequency_16);
    tank_kind = CURVE;
    for (int code = 0; code < CODES; code++)
      tank_curve[code] = frequency_16 * $sqrt((18.0 + code) / 34.0);
  endtask

  task automatic use_fixed(input real frequency);
    tank_kind = CURVE;
    for (int code = 0; code < CODES; code++) tank_curve[code] = frequency;
  endtask

  task automatic use_stuck(input int kind);
    tank_kind = kind;
    for (int code = 0; code < CODES; code++) tank_curve[code] = 1.0e9;
  endtask

  // Tank tables
  string table_path      [CORNERS];
  bit    table_good      [CORNERS];
  int    table_target    [CORNERS];
  int    table_code      [CORNERS];
  real   table_frequency [CORNERS][CODES];

  function automatic string corner_name(input int corner);
    case (corner)
      TT:      return "tt";
      SS_COLD: return "ss_cold";
      SS_HOT:  return "ss_hot";
      default: return "ff_cold";
    endcase
  endfunction

  task automatic use_table(input int corner, input real scale);
    tank_kind = CURVE;
    for (int code = 0; code < CODES; code++)
      tank_curve[code] = scale * table_frequency[corner][code];
  endtask

  function automatic bit is_space(input byte character);
    // tab, line feed and carriage return by value, because Icarus reads "\r" as a plain r
    return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_whole(input string text);
    if (text.len() == 0) return 1'b0;
    for (int index = 0; index < text.len(); index++)
      if (!is_digit(text[index])) return 1'b0;
    return 1'b1;
  endfunction

  // A decimal number with an optional exponent and nothing after it
  function automatic bit is_number(input string text);
    int index, digits;
    index = 0;
    digits = 0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
    while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
      digits = 0;
      while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return index == text.len();
  endfunction

  // First two words of a line, and how many words it has
  task automatic split_words(input string line, output int words, output string first,
                             output string second);
    string word;
    words = 0;
    first = "";
    second = "";
    word = "";
    for (int index = 0; index <= line.len(); index++) begin
      if (index == line.len() || is_space(line[index])) begin
        if (word.len() > 0) begin
          if (words == 0) first = word;
          if (words == 1) second = word;
          words++;
          word = "";
        end
      end else begin
        word = {word, line.substr(index, index)};
      end
    end
  endtask

  // A table that is missing, short, garbled or out of order fails here, and its corner's case
  // fails again as not run.
  task automatic read_table(input int corner);
    string name, line, first, second, problem;
    int    fd, line_number, words, rows;
    bit    seen_target, seen_code;
    real   frequency;

    name = {"table_", corner_name(corner)};
    table_good[corner] = 1'b0;
    problem = "";
    fd = 0;
    line_number = 0;
    rows = 0;
    seen_target = 1'b0;
    seen_code = 1'b0;

    if (table_path[corner] == "") begin
      problem = $sformatf("no file given (+tank_table_%s=FILE)", corner_name(corner));
    end else begin
      fd = $fopen(table_path[corner], "r");
      if (fd == 0) problem = {"cannot open ", table_path[corner]};
    end

    while (problem == "" && !$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      split_words(line, words, first, second);

      if (words == 0 || first[0] == "#") continue;

      if (words != 2) begin
        problem = "garbled line";
      end else if (first == "target") begin
        if (seen_target || seen_code || rows > 0) problem = "target line out of place";
        else if (!is_whole(second)) problem = "garbled target";
        else table_target[corner] = second.atoi();
        seen_target = 1'b1;
      end else if (first == "code") begin
        if (!seen_target || seen_code || rows > 0) problem = "code line out of place";
        else if (!is_whole(second) || second.atoi() >= CODES) problem = "garbled code";
        else table_code[corner] = second.atoi();
        seen_code = 1'b1;
      end else if (is_whole(first) && is_number(second)) begin
        frequency = second.atoreal();
        if (!seen_code) problem = "frequency row before the target and code lines";
        else if (rows == CODES) problem = "more than 32 rows";
        else if (first.atoi() != rows)
          problem = $sformatf("row %s where row %0d belongs", first, rows);
        else if (!(frequency > 0.0 && frequency < 1.0e12)) problem = "frequency out of range";
        else table_frequency[corner][rows] = frequency;
        rows++;
      end else begin
        problem = "garbled line";
      end

      if (problem != "") problem = $sformatf("%s at line %0d of %s", problem, line_number,
                                             table_path[corner]);
    end
    if (fd != 0) $fclose(fd);

    if (problem == "") begin
      if (!seen_target)     problem = "no target line";
      else if (!seen_code)  problem = "no code line";
      else if (rows < CODES) problem = $sformatf("%0d rows where 32 belong", rows);
      if (problem != "") problem = {problem, " in ", table_path[corner]};
    end

    table_good[corner] = problem == "";
    check(table_good[corner], name, problem);
    if (table_good[corner])
      $display("%-24s %s  target %0d  code %0d  %7.1f to %7.1f MHz", name, table_path[corner],
               table_target[corner], table_code[corner], table_frequency[corner][0] / 1e6,
               table_frequency[corner][CODES - 1] / 1e6);
  endtask

  // Bookkeeping
  int failures = 0;
  int checks = 0;
  int seed = SEED;
  int target = -1;

  task automatic check(input bit ok, input string name, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, what);
    end
  endtask

  // Expected codes
  // A whole count read at a code can land on either side of TARGET only when that code's count
  // lies between TARGET and TARGET + 1, because the window phase moves it by one. Both codes
  // are accepted then.
  task automatic curve_codes(output int low, output int high);
    low = 0;
    high = 0;
    for (int code = 0; code < CODES; code++) begin
      if (nominal_count(code) <= target) low = code;
      if (nominal_count(code) < target + 1.0) high = code;
    end
    if (target < 0) begin
      low = -1;
      high = -1;
    end
  endtask

  function automatic bit undecided(input int code);
    return nominal_count(code) >= target && nominal_count(code) < target + 1.0;
  endfunction

  // The table's code, or its neighbour across an undecided compare
  task automatic table_codes(input int corner, output int low, output int high);
    low = table_code[corner];
    high = low;
    if (low > 0 && undecided(low)) low--;
    if (high < CODES - 1 && undecided(high + 1)) high++;
    if (target < 0) begin
      low = -1;
      high = -1;
    end
  endtask

  function automatic bit reset_values(input logic [2:0] code_q);
    return dac === 5'b10000 && q === code_q && cal_en === 1'b0 && mute === 1'b0
           && done === 1'b0 && cal_fail === 1'b0;
  endfunction

  function automatic bit is_decision_edge(input int index);
    return index == 34 || index == 55 || index == 76 || index == 97 || index == 118;
  endfunction

  // One calibration run
  task automatic run_case(input string name, input logic [2:0] code_q, input bit expect_fail,
                          input bit check_counts, input int expect_low, input int expect_high,
                          input bit walk_q, output int final_code);
    int   step, min_count, count_read, low, high;
    real  release_offset, nominal;
    bit   ok_reset, ok_cal_en, ok_mute, ok_done, ok_q, ok_dac, ok_counts, ok_fail, ok_after;
    bit   ok_keep, keep_expected;
    logic [4:0] dac_before;
    logic [2:0] q_expected;
    string detail_cal_en, detail_mute, detail_done, detail_q, detail_dac, detail_counts;
    string detail_after, detail_keep;

    q_code = code_q;
    ok_reset = 1'b1; ok_cal_en = 1'b1; ok_mute = 1'b1; ok_done = 1'b1;
    ok_q = 1'b1; ok_dac = 1'b1; ok_counts = 1'b1; ok_fail = 1'b1; ok_after = 1'b1;
    ok_keep = 1'b1; keep_expected = 1'b0;
    detail_cal_en = ""; detail_mute = ""; detail_done = ""; detail_q = "";
    detail_dac = ""; detail_counts = ""; detail_after = ""; detail_keep = "";
    min_count = 255;

    // Reset, then release and tank start at fixed-seed phases
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1 ok_reset = reset_values(code_q);
    release_offset = 2.0 + ($urandom(seed) % 17);
    seed = seed + 1;
    if (!phase_swept) begin
      tank_start_ns = STARTUP_NS + ($urandom(seed) % 5000) / 1000.0;
      seed = seed + 1;
    end
    #(release_offset - 1.0) rst_n = 1'b1;
    check(ok_reset, name, "outputs not at their reset values");

    // Cycle by cycle after release
    dac_before = dac;
    step = 0;
    for (int index = 1; index <= RUN_EDGES; index++) begin
      @(posedge clk);

      // The gate-level netlist has no count_sum, so the counts are checked on the RTL alone.
`ifndef GATE_LEVEL
      if (is_decision_edge(index)) begin
        count_read = int'(dut.count_sum);
        keep_expected = count_read <= target;
        if (count_read < min_count) min_count = count_read;
        nominal = nominal_count(int'(dac));
        low  = $rtoi(nominal);
        high = (nominal > low) ? low + 1 : low;
        if (low > COUNT_LIMIT) low = COUNT_LIMIT;
        if (high > COUNT_LIMIT) high = COUNT_LIMIT;
        if (check_counts && (count_read < low || count_read > high)) begin
          ok_counts = 1'b0;
          $sformat(detail_counts, "code %0d counted %0d, expected %0d to %0d",
                   dac, count_read, low, high);
        end
      end
`endif

      #(SAMPLE_NS);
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
      q_expected = (index >= CAL_EN_EDGE && index < DONE_EDGE) ? Q_CAL : q_code;
      if (q !== q_expected) begin
        ok_q = 1'b0;
        $sformat(detail_q, "q %0d after edge %0d with q_code %0d", q, index, q_code);
      end

      // The DAC moves only at a decision, keeps the bits above, and shows the next trial bit
      if (is_decision_edge(index)) begin
        step++;
        if ((dac >> (6 - step)) != (dac_before >> (6 - step))
            || (index < DONE_EDGE && (dac[4 - step] !== 1'b1
                                      || (dac & ((5'd1 << (4 - step)) - 5'd1)) != 5'd0))) begin
          ok_dac = 1'b0;
          $sformat(detail_dac, "dac %b after edge %0d", dac, index);
        end
`ifndef GATE_LEVEL
        if (dac[5 - step] !== keep_expected) begin
          ok_keep = 1'b0;
          $sformat(detail_keep, "bit %0d %s after a count of %0d against TARGET %0d", 5 - step,
                   dac[5 - step] ? "kept" : "dropped", count_read, target);
        end
`endif
      end else if (dac !== dac_before) begin
        ok_dac = 1'b0;
        $sformat(detail_dac, "dac %b moved after edge %0d", dac, index);
      end
      if (index >= DONE_EDGE && cal_fail !== expect_fail) ok_fail = 1'b0;
      if (index < DONE_EDGE && cal_fail !== 1'b0) ok_fail = 1'b0;
      dac_before = dac;

      // q_code moves during the search, away from the clock edges
      if (walk_q && index % 5 == 0) begin
        q_code = $urandom(seed) % 8;
        seed = seed + 1;
        #(RESPONSE_NS);
        q_expected = (index >= CAL_EN_EDGE && index < DONE_EDGE) ? Q_CAL : q_code;
        if (q !== q_expected) begin
          ok_q = 1'b0;
          $sformat(detail_q, "q %0d just after q_code moved to %0d after edge %0d",
                   q, q_code, index);
        end
      end
    end

    check(ok_cal_en, name, detail_cal_en);
    check(ok_mute, name, detail_mute);
    check(ok_done, name, detail_done);
    check(ok_q, name, detail_q);
    check(ok_dac, name, detail_dac);
`ifndef GATE_LEVEL
    check(ok_counts, name, detail_counts);
    check(ok_keep, name, detail_keep);
`endif
    check(ok_fail, name, $sformatf("cal_fail %b, expected %b", cal_fail, expect_fail));
    final_code = int'(dac);
    check(final_code >= expect_low && final_code <= expect_high, name,
          $sformatf("final code %0d, expected %0d to %0d", final_code, expect_low, expect_high));

    // Filter mode follows the pins at once
    for (int value = 0; value < 8; value++) begin
      q_code = 3'(code_q + value + 1);
      #(RESPONSE_NS);
      if (q !== q_code || done !== 1'b1 || cal_en !== 1'b0 || mute !== 1'b0) begin
        ok_after = 1'b0;
        $sformat(detail_after, "q %0d with q_code %0d after done", q, q_code);
      end
    end
    check(ok_after, name, detail_after);

`ifdef GATE_LEVEL
    $display("%-24s %7.1f to %7.1f MHz  code %2d (accepted %0d to %0d)  cal_fail %b", name,
             tank_curve[0] / 1e6, tank_curve[CODES - 1] / 1e6, final_code, expect_low,
             expect_high, cal_fail);
`else
    $display({"%-24s %7.1f to %7.1f MHz  code %2d (accepted %0d to %0d)  lowest count %3d",
              "  cal_fail %b"}, name, tank_curve[0] / 1e6, tank_curve[CODES - 1] / 1e6,
             final_code, expect_low, expect_high, min_count, cal_fail);
`endif
  endtask

  // A run on the tank as it stands, expecting the codes its curve gives
  task automatic run_curve(input string name, input logic [2:0] code_q, input bit walk_q,
                           output int final_code);
    int low, high;
    curve_codes(low, high);
    run_case(name, code_q, 1'b0, 1'b1, low, high, walk_q, final_code);
  endtask

  // One corner table at several start phases of the tank
  task automatic run_table(input int corner, input int phases);
    int    low, high, final_code;
    string name;
    for (int phase = 0; phase < phases; phase++) begin
      name = $sformatf("tank_%s_phase_%0d", corner_name(corner), phase);
      if (!table_good[corner]) begin
        check(1'b0, name, "not run, the table could not be read");
      end else begin
        use_table(corner, 1.0);
        phase_swept = 1'b1;
        tank_start_ns = STARTUP_NS + half_period_ns(16) * phase / phases;
        table_codes(corner, low, high);
        run_case(name, 3'(corner + phase), 1'b0, 1'b1, low, high, 1'b0, final_code);
      end
    end
    phase_swept = 1'b0;
  endtask

  // A corner table moved up to where the counters saturate
  task automatic run_scaled_table(input string name, input int corner, input real frequency_0);
    int final_code;
    if (!table_good[corner]) begin
      check(1'b0, name, "not run, the table could not be read");
    end else begin
      use_table(corner, frequency_0 / table_frequency[corner][0]);
      run_curve(name, 3'd2, 1'b0, final_code);
    end
  endtask

  // Square law with the count at the given code a quarter count under TARGET, so the code above
  // lies more than one count over it
  task automatic run_code(input int code, input logic [2:0] code_q);
    int final_code;
    use_square_law((target - 0.25) / (WINDOW_NS * 1.0e-9 / 2.0) / $sqrt((18.0 + code) / 34.0));
    run_curve($sformatf("code_%0d", code), code_q, 1'b0, final_code);
  endtask

  // Code 1 at a count just off TARGET, where the step is largest, over start phases of the tank
  task automatic run_edge(input string name, input real offset, input bit both_codes);
    int  final_code;
    bit  seen [2];
    seen[0] = 1'b0;
    seen[1] = 1'b0;
    use_square_law((target + offset) / (WINDOW_NS * 1.0e-9 / 2.0) / $sqrt(19.0 / 34.0));
    for (int phase = 0; phase < PHASES; phase++) begin
      phase_swept = 1'b1;
      tank_start_ns = STARTUP_NS + half_period_ns(1) * phase / PHASES;
      run_curve($sformatf("%s_phase_%0d", name, phase), 3'(phase), 1'b0, final_code);
      if (final_code == 0 || final_code == 1) seen[final_code] = 1'b1;
    end
    phase_swept = 1'b0;
    if (both_codes)
      check(seen[0] && seen[1], name, "the window phases did not give both codes 0 and 1");
  endtask

  // Reset in the middle of the search, then a clean run
  task automatic run_abort(input string name, input int abort_edge, input string phase_name,
                           input real frequency_16);
    int final_code;
    use_square_law(915e6);
    q_code = 3'd6;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #10 rst_n = 1'b1;
    repeat (abort_edge) @(posedge clk);
    #7;
`ifndef GATE_LEVEL
    check(dut.phase.name() == phase_name, name,
          $sformatf("reset came in %s, meant for %s", dut.phase.name(), phase_name));
`endif
    rst_n = 1'b0;
    #(RESPONSE_NS);
    check(reset_values(3'd6), name, "outputs not at their reset values right after rst_n fell");
`ifndef GATE_LEVEL
    check(dut.count_sum == 8'd0, name, "counters not cleared by the reset");
`endif
    #(CLK_PERIOD);
    use_square_law(frequency_16);
    run_curve({"after_", name}, 3'd2, 1'b0, final_code);
  endtask

  initial begin
    string path;
    int    final_code;

    // Tables, one plusarg per corner (+tank_table_tt=FILE)
    for (int corner = 0; corner < CORNERS; corner++) begin
      path = "";
      if ($value$plusargs({"tank_table_", corner_name(corner), "=%s"}, path))
        table_path[corner] = path;
      else
        table_path[corner] = "";
      read_table(corner);
    end

    // TARGET of the logic
    // A gate-level netlist has no parameters, so there TARGET is taken from the tables and the
    // tables must agree. The RTL run checks every table's target against the RTL's own TARGET.
`ifdef GATE_LEVEL
    for (int corner = CORNERS - 1; corner >= 0; corner--)
      if (table_good[corner]) target = table_target[corner];
    check(target >= 0, "target", "no table could be read, so TARGET is unknown");
`else
    target = dut.TARGET;
`endif
    for (int corner = 0; corner < CORNERS; corner++)
      if (table_good[corner])
        check(table_target[corner] == target, {"table_", corner_name(corner)},
              $sformatf("table target %0d, logic TARGET %0d", table_target[corner], target));
      else
        check(1'b0, {"table_", corner_name(corner)},
              "target not compared, the table could not be read");
    $display("TARGET %0d", target);

    // Corner tables over four tank phases
    for (int corner = 0; corner < CORNERS; corner++) run_table(corner, 4);

    // Square law, final codes across the range
    run_code(0,  3'd0);
    run_code(1,  3'd1);
    run_code(4,  3'd2);
    run_code(8,  3'd3);
    run_code(13, 3'd4);
    run_code(16, 3'd5);
    run_code(19, 3'd6);
    run_code(24, 3'd7);
    run_code(28, 3'd0);
    run_code(31, 3'd1);

    // Code 1 just below TARGET, inside the step where the window phase decides, and just above
    run_edge("edge_below",  -0.4, 1'b0);
    run_edge("edge_inside",  0.5, 1'b1);
    run_edge("edge_above",   1.4, 1'b0);

    // Ideal code beyond either end
    use_square_law(600e6);
    run_curve("below_range", 3'd2, 1'b0, final_code);
    use_square_law(1500e6);
    run_curve("above_range", 3'd3, 1'b0, final_code);
    use_square_law(1249.5e6);
    run_curve("f31_at_1g5", 3'd4, 1'b0, final_code);

    // Highest tank frequency and beyond, where both counters saturate
    use_fixed(1500e6);
    run_curve("tank_1g5", 3'd5, 1'b0, final_code);
    use_fixed(2000e6);
    run_curve("tank_2g", 3'd6, 1'b0, final_code);
    run_scaled_table("ff_cold_from_1g55", FF_COLD, 1.55e9);
    run_scaled_table("tt_from_1g6", TT, 1.6e9);

    // No oscillation, or too little
    use_stuck(STUCK_LOW);
    run_case("stuck_low", 3'd7, 1'b1, 1'b1, CODES - 1, CODES - 1, 1'b0, final_code);
    use_stuck(STUCK_HIGH);
    run_case("stuck_high", 3'd0, 1'b1, 1'b1, CODES - 1, CODES - 1, 1'b0, final_code);

    // At 10 MHz on div_clk the count is still moving when it is read, so only cal_fail and the
    // final code are checked here.
    use_fixed(40e6);
    run_case("tank_40m", 3'd1, 1'b1, 1'b0, CODES - 1, CODES - 1, 1'b0, final_code);

    // Reset during the search
    run_abort("abort_in_start",       8, "START",  872e6);
    run_abort("abort_in_window",     20, "WINDOW", 915e6);
    run_abort("abort_in_read",       32, "READ",   951e6);
    run_abort("abort_in_settle",     56, "SETTLE", 1037e6);
    run_abort("abort_in_window_2",   60, "WINDOW", 819e6);
    run_abort("abort_in_settle_2",   97, "SETTLE", 783e6);
    run_abort("abort_in_last_read", 117, "READ",   1126e6);

    // q_code moving during the search and after it
    use_square_law(915e6);
    run_curve("q_walk", 3'd3, 1'b1, final_code);
    if (table_good[TT]) begin
      use_table(TT, 1.0);
      run_curve("q_walk_tt", 3'd5, 1'b1, final_code);
    end else begin
      check(1'b0, "q_walk_tt", "not run, the table could not be read");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
