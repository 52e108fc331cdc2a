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
  logic [1:0] load_coin_value, load_band_value;
  logic [3:0] state;
  logic [7:0] cash, position;
  logic [2:0] coin;
  logic       manual, cal_fail, loss_of_lock;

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
    .band            (band),
    .lock            (lock),
    .loss_of_lock    (loss_of_lock),
    .cal_fail        (cal_fail),
    .settled         (settled),
    .state           (state),
    .manual          (manual),
    .mode            (mode),
    .mode_next       (mode_next),
    .restart         (restart),
    .trim            (trim),
    .load_cash       (load_cash),
    .load_coin       (load_coin),
    .load_cash_value (load_cash_value),
    .load_coin_value (load_coin_value),
    .load_band_value (load_band_value)
  );

  // readings for the sequencer and the lock detector
  // Only the code path takes late as it arrives. The sequencer and the lock detector see the
  // readings, the decision and its cash change one clock later, which keeps the sampled inputs off
  // their long next-state paths. Both cash-change candidates are registered and late_seen picks
  // one, so late reaches only its own flop here.
  logic late_seen, hi_seen, lo_seen, quarter_seen;
  logic cash_change_if_up, cash_change_if_down, change_if_up_seen, change_if_down_seen;
  logic cash_change_seen;

  always_ff @(posedge clk_ctrl or negedge reset_n) begin
    if (!reset_n) begin
      late_seen           <= 1'b0;
      hi_seen             <= 1'b0;
      lo_seen             <= 1'b0;
      quarter_seen        <= 1'b0;
      change_if_up_seen   <= 1'b0;
      change_if_down_seen <= 1'b0;
    end else begin
      late_seen           <= late;
      hi_seen             <= vc_hi;
      lo_seen             <= vc_lo;
      quarter_seen        <= vc_quarter;
      change_if_up_seen   <= cash_change_if_up;
      change_if_down_seen <= cash_change_if_down;
    end
  end

  assign cash_change_seen = late_seen ? change_if_down_seen : change_if_up_seen;

  // sequencer
  logic hold, fast, stepping, stepping_next, locked, locked_next;
  logic lock_ready, window_lost, excursion;

  startup_seq sequencer (
    .clk             (clk_ctrl),
    .rst_n           (reset_n),
    .mode_next       (mode_next),
    .restart         (restart),
    .vc_hi           (hi_seen),
    .vc_lo           (lo_seen),
    .vc_quarter      (quarter_seen),
    .late            (late_seen),
    .lock_ready      (lock_ready),
    .window_lost     (window_lost),
    .excursion       (excursion),
    .load_band       (load_coin),
    .load_band_value (load_band_value),
    .state           (state),
    .band            (band),
    .preset          (preset),
    .pfd_en          (pfd_en),
    .hold            (hold),
    .fast            (fast),
    .stepping        (stepping),
    .stepping_next   (stepping_next),
    .locked          (locked),
    .locked_next     (locked_next),
    .manual          (manual),
    .cal_fail        (cal_fail)
  );

  // code path
  // late goes straight to the next-state select of counter and decoder, which act on
  // the code in place (zero latency), and both up and down next states are decoded ahead
  logic [7:0] position_if_up, position_if_down;
  logic [7:0] cash_if_up, cash_if_down;

  escalator_counter counter (
    .clk              (clk_ctrl),
    .rst_n            (reset_n),
    .down             (late),
    .hold             (hold),
    .fast             (fast),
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

  // settled, lock and loss of lock
  assign cash_change_if_up   = cash_if_up != cash;
  assign cash_change_if_down = cash_if_down != cash;

  lock_detect detector (
    .clk           (clk_ctrl),
    .rst_n         (reset_n),
    .tracking      (fast || stepping),
    .stepping      (stepping),
    .stepping_next (stepping_next),
    .locked        (locked),
    .locked_next   (locked_next),
    .clear         (restart),
    .late          (late_seen),
    .cash_change   (cash_change_seen),
    .vc_hi         (hi_seen),
    .vc_lo         (lo_seen),
    .lock_ready    (lock_ready),
    .window_lost   (window_lost),
    .excursion     (excursion),
    .settled       (settled),
    .lock          (lock),
    .loss_of_lock  (loss_of_lock)
  );

endmodule
