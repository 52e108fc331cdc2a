module startup_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] mode_next,
  input  logic       restart,
  input  logic       vc_hi,
  input  logic       vc_lo,
  input  logic       vc_quarter,
  input  logic       late,
  input  logic       lock_ready,
  input  logic       window_lost,
  input  logic       excursion,
  input  logic       load_band,
  input  logic [1:0] load_band_value,
  output logic [3:0] state,
  output logic [1:0] band,
  output logic       preset,
  output logic       pfd_en,
  output logic       hold,
  output logic       fast,
  output logic       stepping,
  output logic       stepping_next,
  output logic       locked,
  output logic       locked_next,
  output logic       manual,
  output logic       cal_fail
);

  localparam logic [1:0] MODE_STANDBY = 2'd1;
  localparam logic [1:0] MODE_MANUAL  = 2'd2;

  localparam logic [3:0] STATE_RESET       = 4'd0;
  localparam logic [3:0] STATE_PRESET      = 4'd1;
  localparam logic [3:0] STATE_SETTLE      = 4'd2;
  localparam logic [3:0] STATE_CORE_LOCK   = 4'd3;
  localparam logic [3:0] STATE_FAST_STEP   = 4'd4;
  localparam logic [3:0] STATE_SINGLE_STEP = 4'd5;
  localparam logic [3:0] STATE_LOCKED      = 4'd6;
  localparam logic [3:0] STATE_FAILED      = 4'd7;
  localparam logic [3:0] STATE_STANDBY     = 4'd8;
  localparam logic [3:0] STATE_MANUAL      = 4'd9;

  localparam logic [1:0] TRIAL_SEARCH = 2'd0;
  localparam logic [1:0] TRIAL_RETURN = 2'd1;
  localparam logic [1:0] TRIAL_EXIT   = 2'd2;

  localparam int unsigned PRESET_CLOCKS    = 2;
  localparam int unsigned SETTLE_CLOCKS    = 16;
  localparam int unsigned TRIAL_LIMIT      = 40;
  localparam int unsigned CORE_LOCK_CLOCKS = 16;
  localparam int unsigned CORE_LOCK_LIMIT  = 64;
  localparam int unsigned FAST_LIMIT       = 32;
  localparam int unsigned SINGLE_LIMIT     = 256;

  // late and the window readings arrive registered, one clock after they were sampled. Each
  // judgement waits that clock, so a band trial still judges the reading taken 16 clocks after the
  // preset and core lock counts only readings taken in core lock.
  localparam int unsigned READING_DELAY    = 1;

  // count holds the edges spent in the present state (or band trial) before this one
  logic [3:0] state_next;
  logic [1:0] band_next;
  logic [1:0] trial, trial_next;
  logic       moved_for_room, moved_for_room_next;
  logic       resume, resume_next;
  logic       cal_fail_next;
  logic [8:0] count, count_next;
  logic [4:0] in_window, in_window_next;
  logic       hi_before, late_before;
  logic       in_range, valid, judge, fresh;

  assign in_range = !vc_hi && !vc_lo;

  // hi and lo together is no reading; the trial waits for a valid one until its watchdog
  assign valid = !(vc_hi && vc_lo);
  assign judge = valid && (count >= 9'(PRESET_CLOCKS + SETTLE_CLOCKS - 1 + READING_DELAY)
                           || (count > 9'(PRESET_CLOCKS + READING_DELAY) && vc_hi && hi_before));

  // band-trial result
  logic [3:0] judged_state;
  logic [1:0] judged_band, judged_trial;
  logic       judged_room;

  always_comb begin
    judged_state = STATE_PRESET;
    judged_band  = band;
    judged_trial = TRIAL_SEARCH;
    judged_room  = 1'b0;

    case (trial)
      TRIAL_EXIT: begin
        if (in_range) judged_state = STATE_CORE_LOCK;
      end
      TRIAL_RETURN: begin
        judged_state = in_range ? STATE_CORE_LOCK : STATE_FAILED;
      end
      default: begin
        if (vc_lo) begin
          if (moved_for_room) begin
            judged_band  = band - 2'd1;
            judged_trial = TRIAL_RETURN;
          end else begin
            judged_state = STATE_FAILED;
          end
        end else if (vc_hi) begin
          if (band == 2'd3) judged_state = STATE_FAILED;
          else              judged_band = band + 2'd1;
        end else if (vc_quarter && band != 2'd3) begin
          judged_band = band + 2'd1;
          judged_room = 1'b1;
        end else begin
          judged_state = STATE_CORE_LOCK;
        end
      end
    endcase
  end

  // sequencer
  always_comb begin
    state_next          = state;
    band_next           = band;
    trial_next          = trial;
    moved_for_room_next = moved_for_room;
    resume_next         = resume;
    cal_fail_next       = cal_fail;

    if (restart) begin
      band_next           = 2'd0;
      trial_next          = TRIAL_SEARCH;
      moved_for_room_next = 1'b0;
      resume_next         = 1'b0;
      cal_fail_next       = 1'b0;
      case (mode_next)
        MODE_STANDBY: state_next = STATE_STANDBY;
        MODE_MANUAL:  state_next = STATE_MANUAL;
        default:      state_next = STATE_PRESET;
      endcase
    end else if (state == STATE_FAILED) begin
      state_next = STATE_FAILED;
    end else if (mode_next == MODE_MANUAL) begin
      state_next = STATE_MANUAL;
    end else if (mode_next == MODE_STANDBY) begin
      state_next = STATE_STANDBY;
    end else begin
      case (state)
        STATE_RESET: begin
          state_next          = STATE_PRESET;
          band_next           = 2'd0;
          trial_next          = TRIAL_SEARCH;
          moved_for_room_next = 1'b0;
          resume_next         = 1'b0;
        end

        STATE_MANUAL: state_next = STATE_SINGLE_STEP;

        // the exit trial presets in the kept band; the kept code resumes after core lock
        STATE_STANDBY: begin
          state_next          = STATE_PRESET;
          trial_next          = TRIAL_EXIT;
          moved_for_room_next = 1'b0;
          resume_next         = 1'b1;
        end

        STATE_PRESET: begin
          if (count == 9'(PRESET_CLOCKS - 1)) state_next = STATE_SETTLE;
        end

        STATE_SETTLE: begin
          if (judge) begin
            state_next          = judged_state;
            band_next           = judged_band;
            trial_next          = judged_trial;
            moved_for_room_next = judged_room;
          end else if (count == 9'(TRIAL_LIMIT - 1)) begin
            state_next = STATE_FAILED;
          end
        end

        STATE_CORE_LOCK: begin
          if (in_range && in_window == 5'(CORE_LOCK_CLOCKS - 1)) begin
            state_next = resume ? STATE_SINGLE_STEP : STATE_FAST_STEP;
          end else if (count == 9'(CORE_LOCK_LIMIT - 1)) begin
            if (resume) begin
              state_next          = STATE_PRESET;
              trial_next          = TRIAL_SEARCH;
              moved_for_room_next = 1'b0;
            end else begin
              state_next = STATE_FAILED;
            end
          end
        end

        // the reversal is seen one update late, so one more fast step goes back past the lock
        // point and single steps start from there
        STATE_FAST_STEP: begin
          if (window_lost) begin
            state_next          = STATE_PRESET;
            trial_next          = TRIAL_SEARCH;
            moved_for_room_next = 1'b0;
            resume_next         = 1'b1;
          end else if (count > 9'(READING_DELAY) && late != late_before) begin
            state_next = STATE_SINGLE_STEP;
          end else if (count == 9'(FAST_LIMIT - 1)) begin
            state_next = STATE_FAILED;
          end
        end

        STATE_SINGLE_STEP: begin
          if (window_lost) begin
            state_next          = STATE_PRESET;
            trial_next          = TRIAL_SEARCH;
            moved_for_room_next = 1'b0;
            resume_next         = 1'b1;
          end else if (lock_ready) begin
            state_next = STATE_LOCKED;
          end else if (count == 9'(SINGLE_LIMIT - 1)) begin
            state_next = STATE_FAILED;
          end
        end

        STATE_LOCKED: begin
          if (window_lost) begin
            state_next          = STATE_PRESET;
            trial_next          = TRIAL_SEARCH;
            moved_for_room_next = 1'b0;
            resume_next         = 1'b1;
          end else if (excursion) begin
            state_next = STATE_FAST_STEP;
          end
        end

        default: state_next = STATE_FAILED;
      endcase
    end

    if (state_next == STATE_FAILED && state != STATE_FAILED) cal_fail_next = 1'b1;
  end

  // counters
  assign fresh = restart || (state_next != state && !(state == STATE_PRESET && state_next == STATE_SETTLE));

  always_comb begin
    count_next = fresh ? '0 : (count == '1 ? count : count + 9'd1);
    if (state_next != STATE_CORE_LOCK || state != STATE_CORE_LOCK || !in_range || count < 9'(READING_DELAY))
      in_window_next = '0;
    else
      in_window_next = in_window + 5'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= STATE_RESET;
      band           <= '0;
      trial          <= TRIAL_SEARCH;
      moved_for_room <= 1'b0;
      resume         <= 1'b0;
      cal_fail       <= 1'b0;
      count          <= '0;
      in_window      <= '0;
      hi_before      <= 1'b0;
      late_before    <= 1'b0;
      preset         <= 1'b1;
      pfd_en         <= 1'b0;
    end else begin
      state          <= state_next;
      band           <= load_band ? load_band_value : band_next;
      trial          <= trial_next;
      moved_for_room <= moved_for_room_next;
      resume         <= resume_next;
      cal_fail       <= cal_fail_next;
      count          <= count_next;
      in_window      <= in_window_next;
      hi_before      <= vc_hi;
      late_before    <= late;
      preset         <= state_next == STATE_PRESET;
      pfd_en         <= state_next != STATE_RESET && state_next != STATE_PRESET && state_next != STATE_STANDBY;
    end
  end

  // counter controls
  assign stepping      = state == STATE_SINGLE_STEP || state == STATE_LOCKED;
  assign stepping_next = state_next == STATE_SINGLE_STEP || state_next == STATE_LOCKED;
  assign locked        = state == STATE_LOCKED;
  assign locked_next   = state_next == STATE_LOCKED;
  assign manual        = state == STATE_MANUAL;
  assign fast          = state == STATE_FAST_STEP;
  assign hold          = !(fast || stepping);

endmodule
