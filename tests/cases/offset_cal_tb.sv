module offset_cal_tb;
  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         start = 1'b0;
  logic         valid = 1'b0;
  logic         falling = 1'b0;
  logic [127:0] word;
  logic [5:0]   off_code;
  logic         busy, done;
  int           zero;
  int           gain;
  int           level;
  int           words;
  int           gains[3] = '{1, 3, 64};

  offset_cal dut (.clk, .rst_n, .start, .valid, .word, .falling, .off_code, .busy, .done);

  always #1 clk = ~clk;

  // A noisy latch as a density: the input is counted in quarter codes from zero (at code zero / 4), and each
  // word holds 16 + gain * input ones among the picked bits, clipped to 0 and 32. The other bits are all one,
  // so that a wrong pick reads one at every code.
  always_comb begin
    level = 16 + gain * (falling ? zero - 4 * int'(off_code) : 4 * int'(off_code) - zero);
    if (level < 0) level = 0;
    if (level > 32) level = 32;
    word = '1;
    for (int i = 0; i < 32; i++) word[4*i] = i < level;
  end

  always @(negedge clk) valid <= ~valid;
  always @(posedge clk) if (busy && valid) words <= words + 1;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int polarity = 0; polarity < 2; polarity++) begin
      foreach (gains[g]) begin
        for (zero = -10; zero <= 4 * 63 + 10; zero++) begin
          falling = polarity[0];
          gain = gains[g];
          @(negedge clk) start = 1'b1;
          @(negedge clk) start = 1'b0;
          words = 0;
          @(posedge done);
          @(negedge clk);
          $display("search %0d %0d %0d %0d %0d", polarity, gain, zero, off_code, words);
        end
      end
    end
    $finish;
  end

endmodule
