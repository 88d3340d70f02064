module lane_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [79:0]  din,
    output logic [127:0] word,
    output logic         word_valid,
    output logic [5:0]   off_code,
    output logic [5:0]   thr_code,
    output logic [5:0]   pi_code,
    input  logic [5:0]   addr,
    input  logic [15:0]  wdata,
    input  logic         we,
    output logic [15:0]  rdata,
    output logic [3:0]   status
);

  logic [1:0]  reset_sync;
  logic        reset_n;

  logic [31:0] edges;
  logic        checked, word_error, no_transition, in_step;
  logic [15:0] error_count;
  logic        restart, clear, prbs31, off_falling, off_override, thr_override, pi_override;
  logic [5:0]  off_value, thr_value, pi_value, thr_start;
  logic [7:0]  kp, ki;
  logic [15:0] cal_timeout, search_timeout, freq;
  logic [2:0]  state, failed_step;
  logic        cal_start, search_start, calibrating, cdr_run, tracking, failed, lost;
  logic        cal_done, search_done, cal_busy, search_busy, acquiring;
  logic [5:0]  cal_code, search_code, lower, upper, pi_binary;

  // asserted at once, released on the clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  deser2 deser (
      .clk, .rst_n(reset_n), .din, .word, .edges, .valid(word_valid)
  );

  prbs_check prbs (
      .clk, .rst_n(reset_n), .valid(word_valid), .word, .prbs31, .clear,
      .checked, .word_error, .no_transition, .in_step, .error_count
  );

  regs registers (
      .clk, .rst_n(reset_n), .addr, .wdata, .we, .rdata,
      .restart, .clear, .prbs31, .off_falling, .off_override, .thr_override, .pi_override,
      .off_value, .thr_value, .pi_value, .thr_start, .kp, .ki, .cal_timeout, .search_timeout,
      .state, .failed, .failed_step, .lost, .in_step, .off_code, .thr_code, .pi_binary,
      .window_lower(lower), .window_upper(upper), .error_count, .freq
  );

  offset_cal calibration (
      .clk, .rst_n(reset_n), .start(cal_start), .valid(word_valid), .word, .falling(off_falling),
      .off_code(cal_code), .busy(cal_busy), .done(cal_done)
  );

  thresh_search search (
      .clk, .rst_n(reset_n), .start(search_start), .checked, .word_error, .thr_start,
      .thr_code(search_code), .lower, .upper, .busy(search_busy), .acquiring, .done(search_done)
  );

  cdr loop (
      .clk, .rst_n(reset_n), .valid(word_valid), .word, .edges, .run(cdr_run), .acquire(acquiring), .kp, .ki,
      .hold_code(pi_override), .code_in(pi_value), .pi_code, .code(pi_binary), .freq
  );

  seq sequencer (
      .clk, .rst_n(reset_n), .restart, .clear, .checked, .no_transition, .cal_done, .search_done,
      .cal_timeout, .search_timeout, .state, .cal_start, .search_start, .calibrating, .cdr_run,
      .tracking, .failed, .failed_step, .lost
  );

  // the latch must act as a comparator while the offset is trimmed
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      off_code <= 6'd32;
      thr_code <= 6'd0;
    end else begin
      off_code <= off_override ? off_value : cal_code;
      thr_code <= thr_override ? thr_value : calibrating ? 6'd0 : search_code;
    end
  end

  assign status = {in_step, lost, failed, tracking};

endmodule
