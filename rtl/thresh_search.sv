module thresh_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       checked,
    input  logic       word_error,
    input  logic [5:0] thr_start,
    output logic [5:0] thr_code,
    output logic [5:0] lower,
    output logic [5:0] upper,
    output logic       busy,
    output logic       acquiring,
    output logic       done
);

  localparam int ACQUIRE_WORDS = 256;
  localparam int REACQUIRE_WORDS = 64;
  localparam int SETTLE_WORDS = 4;
  localparam int MEASURE_WORDS = 8;
  localparam logic [5:0] PROBE_STEP = 6'd8;

  typedef enum logic [2:0] {IDLE, ACQUIRE, UP, DOWN, CENTRE} state_t;

  state_t     state;
  logic [5:0] origin;
  logic [8:0] words;
  logic       failed;
  logic       last;
  logic       passed;
  logic       going_down;

  assign acquiring = state == ACQUIRE && !going_down;

  always_comb begin
    last   = words == 9'(SETTLE_WORDS + MEASURE_WORDS - 1);
    passed = !failed && !(words >= 9'(SETTLE_WORDS) && word_error);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      origin   <= '0;
      thr_code <= '0;
      lower    <= '0;
      upper    <= '0;
      words    <= '0;
      failed   <= 1'b0;
      going_down <= 1'b0;
      busy     <= 1'b0;
      done     <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        state    <= ACQUIRE;
        origin   <= thr_start;
        thr_code <= thr_start;
        lower    <= thr_start;
        upper    <= thr_start;
        words    <= '0;
        failed   <= 1'b0;
        going_down <= 1'b0;
        busy     <= 1'b1;
      end else if (checked) begin
        case (state)

          // let the cdr lock at the start code, again before the downward leg
          ACQUIRE: begin
            words <= words + 9'd1;
            if (words == 9'(going_down ? REACQUIRE_WORDS - 1 : ACQUIRE_WORDS - 1)) begin
              words <= '0;
              if (going_down) begin
                state    <= DOWN;
                thr_code <= origin - 6'd1;
              end else begin
                state <= UP;
              end
            end
          end

          // upward leg; the first failure or code 63 ends it
          UP: begin
            words  <= words + 9'd1;
            failed <= !passed;
            if (last) begin
              words  <= '0;
              failed <= 1'b0;
              if (!passed && thr_code == origin) begin
                // no window at this origin, so probe PROBE_STEP codes higher, wrapping past 63,
                // because a short channel's window can lie wholly above the start code
                state    <= ACQUIRE;
                origin   <= origin + PROBE_STEP;
                thr_code <= origin + PROBE_STEP;
                lower    <= origin + PROBE_STEP;
                upper    <= origin + PROBE_STEP;
              end else if (passed && thr_code != 6'd63) begin
                upper    <= thr_code;
                thr_code <= thr_code + 6'd1;
              end else begin
                if (passed) upper <= thr_code;
                if (origin == 6'd0) begin
                  state    <= CENTRE;
                  thr_code <= centre_of(6'd0, passed ? thr_code : upper);
                end else begin
                  state      <= ACQUIRE;
                  going_down <= 1'b1;
                  thr_code   <= origin;
                end
              end
            end
          end

          // downward leg; the first failure or code 0 ends it
          DOWN: begin
            words  <= words + 9'd1;
            failed <= !passed;
            if (last) begin
              words  <= '0;
              failed <= 1'b0;
              if (passed && thr_code != 6'd0) begin
                lower    <= thr_code;
                thr_code <= thr_code - 6'd1;
              end else begin
                if (passed) lower <= thr_code;
                state    <= CENTRE;
                thr_code <= centre_of(passed ? thr_code : lower, upper);
              end
            end
          end

          // let the cdr settle at the centre before tracking starts
          CENTRE: begin
            words <= words + 9'd1;
            if (words == 9'(REACQUIRE_WORDS - 1)) begin
              state <= IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  function automatic logic [5:0] centre_of(input logic [5:0] low, input logic [5:0] high);
    logic [6:0] sum;
    sum = 7'(low) + 7'(high);
    return sum[6:1];
  endfunction

endmodule
