module dll_ctrl (
  input  logic        clk_ctrl,
  input  logic        clk_therm,
  input  logic        rst_n,
  input  logic        late,
  input  logic        vc_hi,
  input  logic        vc_lo,
  input  logic        vc_quarter,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic [5:0]  sel_even,
  output logic [5:0]  sel_odd,
  output logic [15:0] therm,
  output logic [1:0]  band,
  output logic        preset,
  output logic        pfd_en,
  output logic [3:0]  trim,
  output logic        lock,
  output logic        settled
);

  localparam logic [1:0] MODE_STANDBY = 2'd1;
  localparam logic [1:0] MODE_MANUAL  = 2'd2;

  localparam logic [3:0] STATE_RESET   = 4'd0;
  localparam logic [3:0] STATE_TRACK   = 4'd1;
  localparam logic [3:0] STATE_STANDBY = 4'd2;
  localparam logic [3:0] STATE_MANUAL  = 4'd3;

  localparam int unsigned SETTLED_UPDATES = 8;
  localparam int unsigned LOCK_UPDATES    = 16;

  // reset synchronizer
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // registers
  logic [1:0] mode, mode_next;
  logic       restart;
  logic       load_cash, load_coin;
  logic [7:0] load_cash_value;
  logic [1:0] load_coin_value;
  logic [3:0] state, state_next;
  logic [7:0] cash, position;
  logic [2:0] coin;

  dll_regs registers (
    .clk             (clk_ctrl),
    .rst_n           (reset_n),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_we          (reg_we),
    .reg_rdata       (reg_rdata),
    .cash            (cash),
    .coin_count      ({1'b0, coin[0]} + {1'b0, coin[1]} + {1'b0, coin[2]}),
    .position        (position),
    .lock            (lock),
    .settled         (settled),
    .state           (state),
    .mode            (mode),
    .mode_next       (mode_next),
    .restart         (restart),
    .trim            (trim),
    .band            (band),
    .load_cash       (load_cash),
    .load_coin       (load_coin),
    .load_cash_value (load_cash_value),
    .load_coin_value (load_coin_value)
  );

  // mode sequencing
  // the state follows the mode written on the same edge, so the edge that leaves
  // reset can also leave run mode without an update
  always_comb begin
    case (mode_next)
      MODE_STANDBY: state_next = STATE_STANDBY;
      MODE_MANUAL:  state_next = STATE_MANUAL;
      default:      state_next = STATE_TRACK;
    endcase
  end

  always_ff @(posedge clk_ctrl or negedge reset_n) begin
    if (!reset_n) begin
      state  <= STATE_RESET;
      preset <= 1'b1;
      pfd_en <= 1'b0;
    end else begin
      state  <= state_next;
      preset <= 1'b0;
      pfd_en <= state_next == STATE_TRACK || state_next == STATE_MANUAL;
    end
  end

  // code path
  // late goes straight to the next-state select of counter and decoder, which act on
  // the code in place (zero latency), and both up and down next states are decoded ahead
  logic       tracking;
  logic [7:0] position_if_up, position_if_down;
  logic [7:0] cash_if_up, cash_if_down;

  assign tracking = state == STATE_TRACK;

  escalator_counter counter (
    .clk              (clk_ctrl),
    .rst_n            (reset_n),
    .down             (late),
    .hold             (!tracking),
    .fast             (1'b0),
    .load_cash        (load_cash),
    .load_coin        (load_coin),
    .load_cash_value  (load_cash_value),
    .load_coin_value  (load_coin_value),
    .cash             (cash),
    .coin             (coin),
    .position         (position),
    .position_if_up   (position_if_up),
    .position_if_down (position_if_down),
    .cash_if_up       (cash_if_up),
    .cash_if_down     (cash_if_down)
  );

  phase_decoder decoder (
    .clk_ctrl         (clk_ctrl),
    .clk_therm        (clk_therm),
    .rst_n            (reset_n),
    .down             (late),
    .position_if_up   (position_if_up),
    .position_if_down (position_if_down),
    .sel_even         (sel_even),
    .sel_odd          (sel_odd),
    .therm            (therm)
  );

  // settled and lock
  logic       cash_change;
  logic [4:0] quiet_updates, quiet_updates_next;

  assign cash_change = (late ? cash_if_down : cash_if_up) != cash;

  always_comb begin
    quiet_updates_next = quiet_updates;
    if (cash_change || restart || state_next == STATE_MANUAL)
      quiet_updates_next = '0;
    else if (tracking && quiet_updates != 5'(LOCK_UPDATES))
      quiet_updates_next = quiet_updates + 5'd1;
  end

  always_ff @(posedge clk_ctrl or negedge reset_n) begin
    if (!reset_n) begin
      quiet_updates <= '0;
      settled       <= 1'b0;
      lock          <= 1'b0;
    end else begin
      quiet_updates <= quiet_updates_next;
      settled       <= quiet_updates_next >= 5'(SETTLED_UPDATES);
      lock          <= quiet_updates_next >= 5'(LOCK_UPDATES) && !vc_hi && !vc_lo;
    end
  end

endmodule
