module lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic stepping,
  input  logic stepping_next,
  input  logic locked,
  input  logic locked_next,
  input  logic clear,
  input  logic late,
  input  logic cash_change,
  input  logic vc_hi,
  input  logic vc_lo,
  output logic lock_ready,
  output logic window_lost,
  output logic excursion,
  output logic settled,
  output logic lock,
  output logic loss_of_lock
);

  localparam int unsigned SETTLED_UPDATES  = 8;
  localparam int unsigned LOCK_UPDATES     = 16;
  localparam int unsigned EXCURSION_WINDOW = 16;
  localparam int unsigned EXCURSION_STEPS  = 12;

  // updates without a cash change
  logic [4:0] quiet, quiet_next;

  assign lock_ready = stepping && !cash_change && quiet >= 5'(LOCK_UPDATES - 1);

  always_comb begin
    if (!stepping_next || (stepping && cash_change))    quiet_next = '0;
    else if (stepping && quiet != 5'(LOCK_UPDATES))     quiet_next = quiet + 5'd1;
    else                                                quiet_next = quiet;
  end

  // vctrl out of the window on two successive samples
  logic outside, outside_before;

  assign outside     = vc_hi || vc_lo;
  assign window_lost = outside && outside_before;

  // net movement over the last 16 single-step updates, from the decisions that made them;
  // the history starts balanced so a fresh entry never reads as an excursion, and both outcomes
  // are counted ahead so late only selects between them
  logic [EXCURSION_WINDOW-1:0] ups, ups_next;
  int unsigned kept_ups;
  logic        excursion_if_up, excursion_if_down;

  assign ups_next = {ups[EXCURSION_WINDOW-2:0], !late};

  always_comb begin
    kept_ups = 0;
    for (int k = 0; k < EXCURSION_WINDOW - 1; k++) kept_ups += ups[k];
  end

  assign excursion_if_up   = 2 * (kept_ups + 1) > EXCURSION_WINDOW + EXCURSION_STEPS;
  assign excursion_if_down = 2 * kept_ups + EXCURSION_STEPS < EXCURSION_WINDOW;
  assign excursion         = locked && (late ? excursion_if_down : excursion_if_up);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet          <= '0;
      outside_before <= 1'b0;
      ups            <= {(EXCURSION_WINDOW / 2){2'b01}};
      settled        <= 1'b0;
      lock           <= 1'b0;
      loss_of_lock   <= 1'b0;
    end else begin
      quiet          <= quiet_next;
      outside_before <= outside;
      if (!stepping_next) ups <= {(EXCURSION_WINDOW / 2){2'b01}};
      else if (stepping)  ups <= ups_next;
      settled        <= stepping_next && quiet_next >= 5'(SETTLED_UPDATES);
      lock           <= locked_next && !outside;
      loss_of_lock   <= !clear && (loss_of_lock || (locked && (window_lost || excursion)));
    end
  end

endmodule
