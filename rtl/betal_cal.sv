// After reset we turn the tank into an oscillator and binary-search the DAC code, MSB first, so
// that the divided tank frequency gives the largest count that is not above TARGET half-cycles in
// a 16-cycle window of clk. Each step sets its trial bit, waits for the DAC to settle, hands the
// window to the div_clk domain where two counters take the rising and the falling edges, and
// keeps the bit if their sum is not above TARGET. The sequence runs on clk alone, so it ends after
// 118 cycles even if the tank never starts, and the filter then goes back to q_code.

// Half-cycles of div_clk (the tank over 4) in a window of 16 cycles of the 50 MHz clock, for
// 915 MHz moved by d and h: 146.4 x (1 + d) x (1 + h), rounded down because the count is whole.
function automatic int unsigned target_count(input int offset_ppm, input int half_lsb_ppm);
  longint milli_counts;
  milli_counts = 64'sd146400;
  milli_counts = milli_counts * (64'sd1000000 + longint'(offset_ppm)) / 64'sd1000000;
  milli_counts = milli_counts * (64'sd1000000 + longint'(half_lsb_ppm)) / 64'sd1000000;
  return 32'(milli_counts / 64'sd1000);
endfunction

module betal_cal #(
  // The calibration oscillation runs at (1 + d) times the filter-mode centre at the same code.
  // The calibration cell regulates the swing and switches in filter mode the capacitance that
  // its pair adds when on, so d is small: -2.65 %, the middle of what the startup bench gives on
  // the drawn core at codes 0, 16 and 31 over the corners and their crossings (-3.58 % at
  // ss_cold to -1.72 % at ss, 85 C, 1.62 V with passives low). Keeping a bit while
  // the count is at most TARGET ends on the highest code at or below it, so TARGET also sits
  // half an LSB high (h).
  parameter int OFFSET_DESIGN_PPM = -26500,
  // h is half the step from code 16 to 17, sqrt(35 / 34) - 1 on the DAC's base of 18 LSB
  parameter int HALF_LSB_PPM      = 7300,
  parameter int unsigned TARGET   = target_count(OFFSET_DESIGN_PPM, HALF_LSB_PPM)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic [2:0] q_code,
  output logic [4:0] dac,
  output logic [2:0] q,
  output logic       cal_en,
  output logic       mute,
  output logic       done,
  output logic       cal_fail
);

  localparam logic [4:0] DAC_START     = 5'b10000;
  localparam logic [2:0] Q_CAL         = 3'd4;
  localparam logic [4:0] START_CYCLES  = 5'd12;
  localparam logic [4:0] MUTE_LEAD     = 5'd6;
  localparam logic [4:0] SETTLE_CYCLES = 5'd2;
  localparam logic [4:0] WINDOW_CYCLES = 5'd16;
  localparam logic [4:0] READ_CYCLES   = 5'd3;
  localparam logic [7:0] TARGET_COUNT  = 8'(TARGET);
  localparam logic [7:0] MIN_COUNT     = 8'd16;

  typedef enum logic [2:0] {
    IN_RESET,
    START,
    SETTLE,
    WINDOW,
    READ,
    FINISHED
  } phase_t;

  // Reset release
  logic [1:0] reset_sync;
  logic       reset_n_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n_sync = reset_sync[1];

  // Sequencer
  phase_t     phase;
  logic [4:0] timer;
  logic [4:0] trial;
  logic       window;
  logic       count_clear;
  logic       fail_seen;
  logic [7:0] count_sum;
  logic       keep_bit;
  logic       short_count;
  logic [4:0] code_kept;

  assign keep_bit    = count_sum <= TARGET_COUNT;
  assign short_count = count_sum < MIN_COUNT;
  assign code_kept   = keep_bit ? dac : dac & ~trial;

  always_ff @(posedge clk or negedge reset_n_sync) begin
    if (!reset_n_sync) begin
      phase       <= IN_RESET;
      timer       <= '0;
      trial       <= DAC_START;
      dac         <= DAC_START;
      cal_en      <= 1'b0;
      mute        <= 1'b0;
      done        <= 1'b0;
      cal_fail    <= 1'b0;
      fail_seen   <= 1'b0;
      window      <= 1'b0;
      count_clear <= 1'b1;
    end else begin
      if (timer != '0) timer <= timer - 5'd1;

      case (phase)
        IN_RESET: begin
          phase  <= START;
          timer  <= START_CYCLES - 5'd1;
          cal_en <= 1'b1;
        end

        // Release the counter clear one cycle before the window opens, so the
        // div_clk side never sees the clear and the window move together. mute rises
        // MUTE_LEAD cycles ahead of the first window, because its edge kicks the tank's bias.
        START, SETTLE: begin
          if (phase == START && timer == MUTE_LEAD) mute <= 1'b1;
          if (timer == 5'd1) count_clear <= 1'b0;
          if (timer == '0) begin
            phase  <= WINDOW;
            timer  <= WINDOW_CYCLES - 5'd1;
            window <= 1'b1;
          end
        end

        WINDOW: begin
          if (timer == '0) begin
            phase  <= READ;
            timer  <= READ_CYCLES - 5'd1;
            window <= 1'b0;
          end
        end

        // For any tank above about 200 MHz the counters have stopped well before
        // the last read cycle, so the sum is taken across without a synchroniser.
        READ: begin
          if (timer == '0) begin
            fail_seen <= fail_seen | short_count;
            if (trial[0]) begin
              phase    <= FINISHED;
              dac      <= code_kept;
              cal_en   <= 1'b0;
              mute     <= 1'b0;
              done     <= 1'b1;
              cal_fail <= fail_seen | short_count;
            end else begin
              phase       <= SETTLE;
              timer       <= SETTLE_CYCLES - 5'd1;
              trial       <= trial >> 1;
              dac         <= code_kept | (trial >> 1);
              count_clear <= 1'b1;
            end
          end
        end

        FINISHED: ;

        default: phase <= IN_RESET;
      endcase
    end
  end

  assign q = cal_en ? Q_CAL : q_code;

  // Half-cycle counters
  // Both counters and their window synchronisers are cleared from clk, because
  // a stuck div_clk must read zero and never the previous window.
  logic [1:0] window_rise;
  logic [1:0] window_fall;
  logic [6:0] count_rise;
  logic [6:0] count_fall;
  logic       full_rise;
  logic       full_fall;

  // Each counter flags its top value as it steps onto it, so the saturating compare is not on the
  // increment path, which has one div_clk period (2.67 ns at 375 MHz) at the slow corner.
  always_ff @(posedge div_clk or posedge count_clear) begin
    if (count_clear) begin
      window_rise <= 2'b00;
      count_rise  <= '0;
      full_rise   <= 1'b0;
    end else begin
      window_rise <= {window_rise[0], window};
      if (window_rise[1] && !full_rise) begin
        count_rise <= count_rise + 7'd1;
        full_rise  <= count_rise == 7'd126;
      end
    end
  end

  always_ff @(negedge div_clk or posedge count_clear) begin
    if (count_clear) begin
      window_fall <= 2'b00;
      count_fall  <= '0;
      full_fall   <= 1'b0;
    end else begin
      window_fall <= {window_fall[0], window};
      if (window_fall[1] && !full_fall) begin
        count_fall <= count_fall + 7'd1;
        full_fall  <= count_fall == 7'd126;
      end
    end
  end

  assign count_sum = {1'b0, count_rise} + {1'b0, count_fall};

endmodule
