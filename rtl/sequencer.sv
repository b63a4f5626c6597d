module sequencer (
  input  logic        clk,
  input  logic        rst,
  input  logic        enable,
  input  logic        restart,
  input  logic        band_override_en,
  input  logic [3:0]  band_override,
  input  logic        loop_gain_cal_en,
  input  logic [2:0]  edges,
  input  logic        detected,
  input  logic        slip,
  input  logic signed [9:0] difference,
  output logic        en,
  output logic [3:0]  band,
  output logic [3:0]  icp_trim,
  output logic        hold,
  output logic        hold_hi,
  output logic        closed,
  output logic        searching,
  output logic        cal_fail
);

  localparam int BIAS_CYCLES = 256;
  localparam int BAND_SETTLE_CYCLES = 16;
  localparam int SEARCH_WINDOW = 256;
  localparam int TAP_SETTLE_CYCLES = 256;
  localparam int GAIN_WINDOW = 512;
  localparam int LOCK_TIMEOUT = 1024;
  localparam int CONFIRM_CYCLES = 1024;
  localparam int ATTEMPTS = 3;
  localparam logic [3:0] ICP_NOMINAL = 4'd5;

  typedef enum logic [3:0] {
    IDLE,
    BIAS,
    SEARCH_START,
    SEARCH_SETTLE,
    SEARCH_COUNT,
    SEARCH_END,
    SEARCH_DONE,
    HIGH_SETTLE,
    HIGH_COUNT,
    LOW_SETTLE,
    LOW_COUNT,
    TRIM,
    HOLD_SETTLE,
    CLOSE,
    LOCKED,
    FAIL
  } state_t;

  state_t      state;
  logic [10:0] timer;
  logic [10:0] count;
  logic [10:0] count_high;
  logic [1:0]  failures;
  logic        settle_long;
  logic        search_decide;
  logic        search_last;
  logic [3:0]  search_band;
  logic [3:0]  measured_code;
  logic        trim_start;
  logic        trim_done;
  logic        failed;
  logic        timed_out;
  logic        step_band;
  logic        step_up;
  logic signed [9:0] difference_half;
  logic        count_window;
  state_t      after_band;

  band_search search (
    .clk(clk), .rst(rst), .start(state == SEARCH_START), .decide(search_decide), .count(count),
    .band(search_band), .last(search_last)
  );

  gain_measure gain (
    .clk(clk), .rst(rst), .start(trim_start), .count_low(count), .count_high(count_high),
    .code(measured_code), .done(trim_done)
  );

  assign search_decide = (state == SEARCH_END);
  assign trim_start = (state == TRIM) && (timer == 11'd0);
  assign count_window = (state == SEARCH_COUNT) || (state == HIGH_COUNT) || (state == LOW_COUNT);
  always_comb begin
    if (loop_gain_cal_en) after_band = HIGH_SETTLE;
    else after_band = HOLD_SETTLE;
  end

  // timeout, slip, or lock lost before it was confirmed
  assign timed_out = (state == CLOSE) && (timer == 11'(LOCK_TIMEOUT - 1));
  assign failed = !detected && (((state == CLOSE) && (slip || timed_out))
                             || ((state == LOCKED) && timer != 11'(CONFIRM_CYCLES)));

  // A loop railed just short of the target can drift by less than three counts before the
  // timeout. A drift over the second half of the wait steps the band as a slip does, while a
  // constant count left over from the pull-in does not.
  assign step_band = !band_override_en && (slip || (timed_out && difference != difference_half));
  assign step_up = slip ? (difference > 10'sd0) : (difference > difference_half);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state           <= IDLE;
      timer           <= '0;
      count           <= '0;
      count_high      <= '0;
      failures        <= '0;
      difference_half <= '0;
      settle_long     <= 1'b0;
      en              <= 1'b0;
      band            <= 4'd8;
      icp_trim        <= ICP_NOMINAL;
      hold            <= 1'b1;
      hold_hi         <= 1'b0;
      cal_fail        <= 1'b0;
    end else if (!enable) begin
      state    <= IDLE;
      timer    <= '0;
      failures <= '0;
      en       <= 1'b0;
      hold     <= 1'b1;
      hold_hi  <= 1'b0;
      cal_fail <= 1'b0;
    end else if (restart || state == IDLE) begin
      state    <= BIAS;
      timer    <= '0;
      failures <= '0;
      en       <= 1'b1;
      hold     <= 1'b1;
      hold_hi  <= 1'b0;
      cal_fail <= 1'b0;
    end else if (failed) begin
      timer       <= '0;
      hold        <= 1'b1;
      settle_long <= 1'b1;
      if (failures == 2'(ATTEMPTS - 1)) begin
        cal_fail <= 1'b1;
        state    <= FAIL;
      end else begin
        // one band towards the target, which lies higher while fdiv lags
        failures <= failures + 2'd1;
        if (step_band) begin
          if (step_up && band != 4'd15) band <= band + 4'd1;
          if (!step_up && band != 4'd0) band <= band - 4'd1;
        end
        state <= after_band;
      end
    end else begin
      timer <= timer + 11'd1;
      if (count_window) count <= count + 11'(edges);

      case (state)
        BIAS: begin
          if (timer == 11'(BIAS_CYCLES - 1)) begin
            timer       <= '0;
            settle_long <= 1'b0;
            if (band_override_en) begin
              band  <= band_override;
              state <= after_band;
            end else begin
              state <= SEARCH_START;
            end
          end
        end

        // band search
        SEARCH_START: begin
          timer       <= '0;
          band        <= 4'd8;
          hold        <= 1'b1;
          settle_long <= 1'b0;
          state       <= SEARCH_SETTLE;
        end

        SEARCH_SETTLE: begin
          band <= search_band;
          count <= '0;
          if (timer == 11'(BAND_SETTLE_CYCLES - 1)) begin
            timer <= '0;
            state <= SEARCH_COUNT;
          end
        end

        SEARCH_COUNT: begin
          if (timer == 11'(SEARCH_WINDOW - 1)) state <= SEARCH_END;
        end

        SEARCH_END: begin
          timer <= '0;
          if (search_last) state <= SEARCH_DONE;
          else state <= SEARCH_SETTLE;
        end

        SEARCH_DONE: begin
          timer <= '0;
          band  <= search_band;
          state <= after_band;
        end

        // gain measurement, upper tap first so that the lower one settles vctrl for the release
        HIGH_SETTLE: begin
          hold_hi <= 1'b1;
          count   <= '0;
          if (timer == 11'(TAP_SETTLE_CYCLES - 1)) begin
            timer <= '0;
            state <= HIGH_COUNT;
          end
        end

        HIGH_COUNT: begin
          if (timer == 11'(GAIN_WINDOW - 1)) begin
            timer      <= '0;
            count_high <= count + 11'(edges);
            hold_hi    <= 1'b0;
            state      <= LOW_SETTLE;
          end
        end

        LOW_SETTLE: begin
          count <= '0;
          if (timer == 11'(TAP_SETTLE_CYCLES - 1)) begin
            timer <= '0;
            state <= LOW_COUNT;
          end
        end

        LOW_COUNT: begin
          if (timer == 11'(GAIN_WINDOW - 1)) begin
            timer <= '0;
            state <= TRIM;
          end
        end

        TRIM: begin
          if (trim_done) begin
            timer    <= '0;
            icp_trim <= measured_code;
            hold     <= 1'b0;
            state    <= CLOSE;
          end
        end

        // without the gain measurement, 16 cycles after a band change or 256 after a closed attempt
        HOLD_SETTLE: begin
          icp_trim <= ICP_NOMINAL;
          if (timer == 11'(settle_long ? TAP_SETTLE_CYCLES - 1 : BAND_SETTLE_CYCLES - 1)) begin
            timer <= '0;
            hold  <= 1'b0;
            state <= CLOSE;
          end
        end

        // closed loop
        CLOSE: begin
          if (timer == 11'(LOCK_TIMEOUT / 2 - 1)) difference_half <= difference;
          if (detected) begin
            timer <= '0;
            state <= LOCKED;
          end
        end

        // A loss after confirmation, for example after a new word, clears the attempts and
        // searches again.
        LOCKED: begin
          if (timer == 11'(CONFIRM_CYCLES)) timer <= timer;
          if (!detected) begin
            failures <= '0;
            state    <= SEARCH_START;
          end
        end

        default: timer <= '0;
      endcase
    end
  end

  assign closed = (state == CLOSE) || (state == LOCKED);
  assign searching = (state == SEARCH_START) || (state == SEARCH_SETTLE) || (state == SEARCH_COUNT)
                  || (state == SEARCH_END) || (state == SEARCH_DONE) || (state == HIGH_SETTLE)
                  || (state == HIGH_COUNT) || (state == LOW_SETTLE) || (state == LOW_COUNT)
                  || (state == TRIM);

endmodule
