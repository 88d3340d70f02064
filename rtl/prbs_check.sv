module prbs_check (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         valid,
    input  logic [127:0] word,
    input  logic         prbs31,
    input  logic         clear,
    output logic         checked,
    output logic         word_error,
    output logic         no_transition,
    output logic         in_step,
    output logic [15:0]  error_count
);

  localparam int MIN_TRANSITIONS = 16;
  localparam int STEP_WORDS = 4;

  logic [30:0]  history;
  logic [158:0] stream;
  logic [127:0] predicted;
  logic [127:0] toggled;
  logic [7:0]   errors;
  logic [7:0]   transitions;
  logic [2:0]   clean_words;
  logic         bad;
  logic [16:0]  total;

  // predict each bit from the bits received before it
  assign stream    = {word, history};
  assign predicted = prbs31 ? stream[130:3] ^ stream[127:0] : stream[152:25] ^ stream[151:24];
  assign toggled   = stream[158:31] ^ stream[157:30];

  assign errors      = 8'($countones(word ^ predicted));
  assign transitions = 8'($countones(toggled));

  // a latch frozen at 0 gives all-zero words, which the recurrence accepts
  assign bad   = errors != 0 || transitions < 8'(MIN_TRANSITIONS);
  assign total = {1'b0, error_count} + 17'(errors);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history       <= '0;
      checked       <= 1'b0;
      word_error    <= 1'b0;
      no_transition <= 1'b0;
      clean_words   <= '0;
      in_step       <= 1'b0;
      error_count   <= '0;
    end else begin
      checked <= valid;
      if (valid) begin
        history       <= word[127:97];
        word_error    <= bad;
        no_transition <= transitions == 0;
        if (bad) clean_words <= '0;
        else if (clean_words != 3'(STEP_WORDS)) clean_words <= clean_words + 3'd1;
        in_step <= !bad && clean_words >= 3'(STEP_WORDS - 1);
      end
      if (clear) error_count <= '0;
      else if (valid) error_count <= total[16] ? 16'hffff : total[15:0];
    end
  end

endmodule
