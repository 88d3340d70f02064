module offset_cal_tb;
  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         start = 1'b0;
  logic         valid = 1'b0;
  logic         falling = 1'b0;
  logic [127:0] word;
  logic [5:0]   off_code;
  logic         busy, done;
  int           threshold;

  offset_cal dut (.clk, .rst_n, .start, .valid, .word, .falling, .off_code, .busy, .done);

  always #1 clk = ~clk;

  // a noiseless latch that reads one above the threshold code, or below it where the dac falls
  assign word = (falling ? int'(off_code) < threshold : int'(off_code) > threshold) ? '1 : '0;

  always @(negedge clk) valid <= ~valid;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int polarity = 0; polarity < 2; polarity++) begin
      for (threshold = -1; threshold < 65; threshold++) begin
        falling = polarity[0];
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(posedge done);
        @(negedge clk);
        $display("search %0d %0d %0d", polarity, threshold, off_code);
      end
    end
    $finish;
  end
endmodule
