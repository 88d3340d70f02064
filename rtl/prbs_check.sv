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
  localparam int SLICES = 8;

  logic [30:0]  history;
  logic [158:0] stream;
  logic [127:0] predicted;
  logic [127:0] wrong;
  logic [127:0] toggled;
  logic [SLICES-1:0][4:0] wrong_count;
  logic [SLICES-1:0][4:0] toggle_count;
  logic [SLICES-1:0][4:0] wrong_part;
  logic [SLICES-1:0][4:0] toggle_part;
  logic         counted;
  logic         tally;
  logic         any_wrong;
  logic         any_toggle;
  logic [7:0]   errors;
  logic [7:0]   transitions;
  logic [7:0]   word_errors;
  logic         pending;
  logic [2:0]   clean_words;
  logic         bad;
  logic [16:0]  total;

  // predict each bit from the bits received before it
  assign stream    = {word, history};
  assign predicted = prbs31 ? stream[130:3] ^ stream[127:0] : stream[152:25] ^ stream[151:24];
  assign wrong     = word ^ predicted;
  assign toggled   = stream[158:31] ^ stream[157:30];

  // The counts take three clocks: slices on the word's strobe, their sum on the clock after,
  // and the running count on the clock after that, each one clock of the two a word.
  for (genvar s = 0; s < SLICES; s++) begin : slice
    assign wrong_count[s]  = 5'($countones(wrong[16*s +: 16]));
    assign toggle_count[s] = 5'($countones(toggled[16*s +: 16]));
  end

  always_comb begin
    errors      = '0;
    transitions = '0;
    for (int s = 0; s < SLICES; s++) begin
      errors      = errors + 8'(wrong_part[s]);
      transitions = transitions + 8'(toggle_part[s]);
    end
  end

  // a latch frozen at 0 gives all-zero words, which the recurrence accepts
  assign bad   = any_wrong || transitions < 8'(MIN_TRANSITIONS);
  assign total = {1'b0, error_count} + 17'(word_errors);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history       <= '0;
      wrong_part    <= '0;
      toggle_part   <= '0;
      any_wrong     <= 1'b0;
      any_toggle    <= 1'b0;
      counted       <= 1'b0;
      tally         <= 1'b0;
      checked       <= 1'b0;
      word_error    <= 1'b0;
      no_transition <= 1'b0;
      clean_words   <= '0;
      in_step       <= 1'b0;
      word_errors   <= '0;
      pending       <= 1'b0;
      error_count   <= '0;
    end else begin
      counted <= valid;
      tally   <= valid && !clear;
      if (valid) begin
        history    <= word[127:97];
        any_wrong  <= |wrong;
        any_toggle <= |toggled;
        wrong_part  <= wrong_count;
        toggle_part <= toggle_count;
      end

      checked <= counted;
      if (counted) begin
        word_error    <= bad;
        no_transition <= !any_toggle;
        if (bad) clean_words <= '0;
        else if (clean_words != 3'(STEP_WORDS)) clean_words <= clean_words + 3'd1;
        in_step <= !bad && clean_words >= 3'(STEP_WORDS - 1);
        word_errors <= errors;
      end
      pending <= tally && !clear;

      if (clear) error_count <= '0;
      else if (pending) error_count <= total[16] ? 16'hffff : total[15:0];
    end
  end

endmodule
