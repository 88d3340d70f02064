module cdr (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         valid,
    input  logic [127:0] word,
    input  logic [31:0]  edges,
    input  logic         run,
    input  logic         acquire,
    input  logic [7:0]   kp,
    input  logic [7:0]   ki,
    input  logic         hold_code,
    input  logic [5:0]   code_in,
    output logic [5:0]   pi_code,
    output logic [5:0]   code,
    output logic [15:0]  freq
);

`include "cdr_gains.svh"
`ifdef __ICARUS__
  // icarus takes no array parameter, so the bench writes the edge table out as scalars
  `include "lane_map_scalar.svh"
`else
  `include "lane_map.svh"
  localparam int EDGE_AFTER_0 = EDGE_AFTER[0];
  localparam int EDGE_AFTER_1 = EDGE_AFTER[1];
`endif

  localparam int PHASE_BITS = 6 + PHASE_FRACTION;
  localparam int FREQ_SHIFT = FREQ_FRACTION - PHASE_FRACTION;
  localparam int FREQ_LIMIT = SLEW_LIMIT << FREQ_SHIFT;

  logic [PHASE_BITS-1:0] phase;
  logic [31:0]  last_edges;
  logic [7:0]   last_group;
  logic [135:0] data;
  logic [63:0]  edge_history;
  logic [31:0]  leading;
  logic [31:0]  trailing;
  logic [31:0]  sample;
  logic [31:0]  early;
  logic [31:0]  late;
  logic [5:0]   early_count;
  logic [5:0]   late_count;
  logic         voted;
  logic         decided;
  logic         raise;
  logic         lower;
  logic         raised;
  logic         lowered;
  logic [8:0]   kp_now;
  logic [9:0]   ki_now;
  logic signed [15:0] integral;
  logic signed [16:0] freq_sum_up;
  logic signed [16:0] freq_sum_down;
  logic signed [15:0] freq_up;
  logic signed [15:0] freq_down;
  logic signed [15:0] freq_up_next;
  logic signed [15:0] freq_down_next;
  logic signed [10:0] step_sum_up;
  logic signed [10:0] step_sum_down;
  logic signed [9:0]  step_up;
  logic signed [9:0]  step_down;
  logic signed [9:0]  step_hold;
  logic signed [9:0]  step;

  // group g of data (g = 0 is the last group of the word before) pairs with the edges
  // that arrived EDGE_WORD_LEAD groups earlier
  assign data         = {word, last_group};
  assign edge_history = {edges, last_edges};
  for (genvar g = 0; g < 16; g++) begin : group
    assign leading[2*g]      = data[8*g + EDGE_AFTER_0];
    assign trailing[2*g]     = data[8*g + EDGE_AFTER_0 + 1];
    assign sample[2*g]       = edge_history[32 + 2*(g - 1 - EDGE_WORD_LEAD)];
    assign leading[2*g + 1]  = data[8*g + EDGE_AFTER_1];
    assign trailing[2*g + 1] = data[8*g + EDGE_AFTER_1 + 1];
    assign sample[2*g + 1]   = edge_history[32 + 2*(g - 1 - EDGE_WORD_LEAD) + 1];
  end
  assign early = (leading ^ trailing) & ~(sample ^ leading);
  assign late  = (leading ^ trailing) & ~(sample ^ trailing);

  // an early clock raises the code, which delays the clocks
  assign raise = early_count > late_count;
  assign lower = late_count > early_count;

  // acquisition doubles kp and quadruples ki, so the integral pulls in within the search's first words
  assign kp_now = acquire ? {kp, 1'b0} : {1'b0, kp};
  assign ki_now = acquire ? {ki, 2'b00} : {2'b00, ki};

  // Each way the vote can go is worked out ahead of it. The integral stays within the limit,
  // so a raise can only pass the upper limit and a fall only the lower one.
  assign freq_sum_up    = 17'(integral) + 17'(ki_now);
  assign freq_sum_down  = 17'(integral) - 17'(ki_now);
  assign freq_up_next   = freq_sum_up > 17'(FREQ_LIMIT) ? 16'(FREQ_LIMIT) : freq_sum_up[15:0];
  assign freq_down_next = freq_sum_down < -17'(FREQ_LIMIT) ? -16'(FREQ_LIMIT) : freq_sum_down[15:0];

  assign step_sum_up   = 11'(freq_up >>> FREQ_SHIFT) + 11'(kp_now);
  assign step_sum_down = 11'(freq_down >>> FREQ_SHIFT) - 11'(kp_now);

  always_comb begin
    step = step_hold;
    if (raised) step = step_up;
    if (lowered) step = step_down;
  end

  assign code = phase[PHASE_BITS-1:PHASE_FRACTION];
  assign freq = integral;

  // The vote is counted on the word's strobe, the integral follows it a clock later and the phase a
  // clock after that, at the next word's strobe: the code moves two words after the word that voted.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= '0;
      integral    <= '0;
      last_edges  <= '0;
      last_group  <= '0;
      early_count <= '0;
      late_count  <= '0;
      voted       <= 1'b0;
      decided     <= 1'b0;
      raised      <= 1'b0;
      lowered     <= 1'b0;
      freq_up     <= '0;
      freq_down   <= '0;
      step_up     <= '0;
      step_down   <= '0;
      step_hold   <= '0;
      pi_code     <= '0;
    end else begin
      // vote
      voted <= valid && run;
      if (valid) begin
        last_edges  <= edges;
        last_group  <= word[127:120];
        early_count <= 6'($countones(early));
        late_count  <= 6'($countones(late));
      end
      freq_up   <= freq_up_next;
      freq_down <= freq_down_next;

      // integral
      decided <= voted && !hold_code;
      raised  <= raise;
      lowered <= lower;
      step_up   <= step_sum_up > 11'(SLEW_LIMIT) ? 10'(SLEW_LIMIT) : step_sum_up[9:0];
      step_down <= step_sum_down < -11'(SLEW_LIMIT) ? -10'(SLEW_LIMIT) : step_sum_down[9:0];
      step_hold <= 10'(integral >>> FREQ_SHIFT);
      if (voted && !hold_code) begin
        if (raise) integral <= freq_up;
        else if (lower) integral <= freq_down;
      end

      // phase
      if (hold_code) begin
        phase <= {code_in, {PHASE_FRACTION{1'b0}}};
      end else if (decided) begin
        phase <= phase + PHASE_BITS'(step);
      end
      pi_code <= code ^ (code >> 1);
    end
  end

endmodule
