module lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic tracking,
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

  // late and cash_change arrive one clock after the update that they describe; stepped is set
  // when that update was made in single steps or in lock
  logic stepped;

  // updates without a cash change
  logic [4:0] quiet, quiet_next;

  assign lock_ready = stepping && stepped && !cash_change && quiet >= 5'(LOCK_UPDATES - 1);

  always_comb begin
    if (!stepping_next || (stepped && cash_change))    quiet_next = '0;
    else if (stepped && quiet != 5'(LOCK_UPDATES))     quiet_next = quiet + 5'd1;
    else                                               quiet_next = quiet;
  end

  // vctrl out of the window on two successive samples, both taken while the code was tracking;
  // a reading left over from manual, standby or a band trial is not judged
  logic tracked, outside, outside_before;

  assign outside     = vc_hi || vc_lo;
  assign window_lost = tracked && outside && outside_before;

  // net movement over the last 16 single-step updates, from the decisions that made them;
  // the history starts balanced so a fresh entry never reads as an excursion
  localparam logic [EXCURSION_WINDOW-1:0] BALANCED = {(EXCURSION_WINDOW / 2){2'b01}};

  logic [EXCURSION_WINDOW-1:0] ups, ups_next;
  logic [4:0]                  up_count, kept_ups;
  logic                        excursion_if_up, excursion_if_down;

  assign ups_next = {ups[EXCURSION_WINDOW-2:0], !late};

  // up_count follows the ones in ups as they shift, because an adder tree over the window is too
  // slow ahead of the sequencer at the slow corner
  assign kept_ups = up_count - 5'(ups[EXCURSION_WINDOW-1]);

  assign excursion_if_up   = 2 * (kept_ups + 1) > EXCURSION_WINDOW + EXCURSION_STEPS;
  assign excursion_if_down = 2 * kept_ups + EXCURSION_STEPS < EXCURSION_WINDOW;
  assign excursion         = locked && (late ? excursion_if_down : excursion_if_up);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stepped        <= 1'b0;
      tracked        <= 1'b0;
      quiet          <= '0;
      outside_before <= 1'b0;
      ups            <= BALANCED;
      up_count       <= 5'(EXCURSION_WINDOW / 2);
      settled        <= 1'b0;
      lock           <= 1'b0;
      loss_of_lock   <= 1'b0;
    end else begin
      stepped        <= stepping;
      tracked        <= tracking;
      quiet          <= quiet_next;
      outside_before <= tracked && outside;
      if (!stepping_next) begin
        ups      <= BALANCED;
        up_count <= 5'(EXCURSION_WINDOW / 2);
      end else if (stepped) begin
        ups      <= ups_next;
        up_count <= kept_ups + 5'(!late);
      end
      settled        <= stepping_next && quiet_next >= 5'(SETTLED_UPDATES);
      lock           <= locked_next && !outside;
      loss_of_lock   <= !clear && (loss_of_lock || (locked && (window_lost || excursion)));
    end
  end

endmodule
