module offset_cal (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic         valid,
    input  logic [127:0] word,
    input  logic         falling,
    output logic [5:0]   off_code,
    output logic         busy,
    output logic         done
);

  localparam int SETTLE_WORDS = 2;
  localparam int COUNT_WORDS = 16;
  localparam int SAMPLES = 32 * COUNT_WORDS;

  logic [2:0]  bit_index;
  logic [4:0]  words;
  logic [9:0]  ones;
  logic [5:0]  ones_now;
  logic [5:0]  ones_last;
  logic        counting;
  logic        reads_one;
  logic        drop;
  logic [8:0]  distance;
  logic        rounding;
  logic [5:0]  held_code;
  logic [8:0]  held_distance;

  // every fourth data bit is enough for the density
  logic [31:0] picked;
  for (genvar i = 0; i < 32; i++) begin : pick
    assign picked[i] = word[4*i];
  end
  assign ones_now  = 6'($countones(picked));
  assign reads_one = ones > 10'(SAMPLES / 2);
  assign drop      = reads_one != falling;
  assign distance  = reads_one ? 9'(ones - 10'(SAMPLES / 2)) : 9'(10'(SAMPLES / 2) - ones);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      off_code      <= 6'd32;
      bit_index     <= 3'd5;
      words         <= '0;
      ones          <= '0;
      ones_last     <= '0;
      counting      <= 1'b0;
      rounding      <= 1'b0;
      held_code     <= '0;
      held_distance <= '0;
      busy          <= 1'b0;
      done          <= 1'b0;
    end else begin
      done     <= 1'b0;
      counting <= 1'b0;

      // A word's ones are added on the clock after its strobe, so the count and the sum take a clock
      // each. The last counted word is in before the next strobe, which comes two clocks later.
      if (counting) ones <= ones + 10'(ones_last);

      if (start) begin
        off_code  <= 6'd32;
        bit_index <= 3'd5;
        words     <= '0;
        ones      <= '0;
        rounding  <= 1'b0;
        busy      <= 1'b1;
      end else if (busy && valid) begin
        words     <= words + 5'd1;
        ones_last <= ones_now;
        counting  <= words >= 5'(SETTLE_WORDS) && words != 5'(SETTLE_WORDS + COUNT_WORDS);
        if (words == 5'(SETTLE_WORDS + COUNT_WORDS)) begin
          words <= '0;
          ones  <= '0;
          if (rounding) begin
            // Dark noise at the latch makes the density follow the offset, so the count nearer half marks
            // the code nearer zero. A noiseless latch ties, and the tie keeps the lower code, as the bit
            // search alone would.
            if (distance > held_distance || (distance == held_distance && off_code > held_code))
              off_code <= held_code;
            rounding <= 1'b0;
            busy     <= 1'b0;
            done     <= 1'b1;
          end else if (bit_index == 3'd0) begin
            // last trial bit, then the other code of the pair either side of zero
            held_code     <= off_code;
            held_distance <= distance;
            if (drop) begin
              off_code[0] <= 1'b0;
              rounding    <= 1'b1;
            end else if (off_code != 6'd63) begin
              off_code <= off_code + 6'd1;
              rounding <= 1'b1;
            end else begin
              busy <= 1'b0;
              done <= 1'b1;
            end
          end else begin
            // drop the trial bit where it pushes the offset past zero
            bit_index <= bit_index - 3'd1;
            off_code  <= trial_next(off_code, bit_index, drop);
          end
        end
      end
    end
  end

  function automatic logic [5:0] trial_next(input logic [5:0] code, input logic [2:0] index, input logic cleared);
    logic [5:0] next;
    next = code;
    if (cleared) next[index] = 1'b0;
    next[index - 3'd1] = 1'b1;
    return next;
  endfunction

endmodule
