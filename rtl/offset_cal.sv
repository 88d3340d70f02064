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

  // every fourth data bit is enough for the density
  logic [31:0] picked;
  for (genvar i = 0; i < 32; i++) begin : pick
    assign picked[i] = word[4*i];
  end
  assign ones_now  = 6'($countones(picked));
  assign reads_one = ones > 10'(SAMPLES / 2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      off_code  <= 6'd32;
      bit_index <= 3'd5;
      words     <= '0;
      ones      <= '0;
      ones_last <= '0;
      counting  <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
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
        busy      <= 1'b1;
      end else if (busy && valid) begin
        words     <= words + 5'd1;
        ones_last <= ones_now;
        counting  <= words >= 5'(SETTLE_WORDS) && words != 5'(SETTLE_WORDS + COUNT_WORDS);
        if (words == 5'(SETTLE_WORDS + COUNT_WORDS)) begin
          // drop the trial bit where it pushes the offset past zero
          words <= '0;
          ones  <= '0;
          if (bit_index == 3'd0) begin
            if (reads_one != falling) off_code[0] <= 1'b0;
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            bit_index <= bit_index - 3'd1;
            off_code  <= trial_next(off_code, bit_index, reads_one != falling);
          end
        end
      end
    end
  end

  function automatic logic [5:0] trial_next(input logic [5:0] code, input logic [2:0] index, input logic drop);
    logic [5:0] next;
    next = code;
    if (drop) next[index] = 1'b0;
    next[index - 3'd1] = 1'b1;
    return next;
  endfunction

endmodule
