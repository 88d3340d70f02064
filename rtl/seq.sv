module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        clear,
    input  logic        checked,
    input  logic        no_transition,
    input  logic        cal_done,
    input  logic        search_done,
    input  logic [15:0] cal_timeout,
    input  logic [15:0] search_timeout,
    output logic [2:0]  state,
    output logic        cal_start,
    output logic        search_start,
    output logic        calibrating,
    output logic        cdr_run,
    output logic        tracking,
    output logic        failed,
    output logic [2:0]  failed_step,
    output logic        lost
);

  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] CAL = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] TRACK = 3'd3;
  localparam logic [2:0] NO_SIGNAL = 3'd4;
  localparam logic [2:0] HALT = 3'd5;

  localparam int START_WORDS = 4;
  localparam int LOS_WORDS = 16;
  localparam int RETURN_WORDS = 4;

  logic [15:0] words;
  logic [4:0]  quiet;
  logic        timed_out;

  always_comb begin
    calibrating = state == CAL;
    cdr_run     = state == SEARCH || state == TRACK;
    tracking    = state == TRACK;
    timed_out   = (state == CAL && words == cal_timeout) || (state == SEARCH && words == search_timeout);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= RESET;
      words        <= '0;
      quiet        <= '0;
      cal_start    <= 1'b0;
      search_start <= 1'b0;
      failed       <= 1'b0;
      failed_step  <= '0;
      lost         <= 1'b0;
    end else begin
      cal_start    <= 1'b0;
      search_start <= 1'b0;
      if (clear) begin
        failed      <= 1'b0;
        failed_step <= '0;
        lost        <= 1'b0;
      end

      if (restart) begin
        state <= RESET;
        words <= '0;
      end else if (state == CAL && cal_done) begin
        state        <= SEARCH;
        search_start <= 1'b1;
        words        <= '0;
      end else if (state == SEARCH && search_done) begin
        state <= TRACK;
        words <= '0;
      end else if (checked) begin
        words <= words + 16'd1;

        if (no_transition) quiet <= quiet == 5'(LOS_WORDS) ? quiet : quiet + 5'd1;
        else quiet <= '0;

        if (timed_out) begin
          failed      <= 1'b1;
          failed_step <= state;
          state       <= HALT;
          words       <= '0;
        end else begin
          case (state)
            RESET:
              if (words == 16'(START_WORDS - 1)) begin
                state     <= CAL;
                cal_start <= 1'b1;
                words     <= '0;
              end
            TRACK:
              if (no_transition && quiet == 5'(LOS_WORDS - 1)) begin
                state <= NO_SIGNAL;
                lost  <= 1'b1;
                words <= '0;
              end
            NO_SIGNAL: begin
              // wait for live words, then search the threshold again
              if (no_transition) words <= '0;
              else if (words == 16'(RETURN_WORDS - 1)) begin
                state        <= SEARCH;
                search_start <= 1'b1;
                words        <= '0;
              end
            end
            default: ;
          endcase
        end
      end
    end
  end

endmodule
