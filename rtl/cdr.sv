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
  logic         raise;
  logic         lower;
  logic [8:0]   kp_now;
  logic [9:0]   ki_now;
  logic signed [15:0] integral;
  logic signed [17:0] freq_next;
  logic signed [17:0] step;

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

  assign early_count = 6'($countones(early));
  assign late_count  = 6'($countones(late));

  always_comb begin
    // an early clock raises the code, which delays the clocks
    raise = early_count > late_count;
    lower = late_count > early_count;

    // acquisition doubles kp and quadruples ki, so the integral pulls in within the search's first words
    kp_now = acquire ? {kp, 1'b0} : {1'b0, kp};
    ki_now = acquire ? {ki, 2'b00} : {2'b00, ki};

    freq_next = 18'(integral);
    if (raise) freq_next = freq_next + 18'(ki_now);
    if (lower) freq_next = freq_next - 18'(ki_now);
    if (freq_next > 18'(FREQ_LIMIT)) freq_next = 18'(FREQ_LIMIT);
    if (freq_next < -18'(FREQ_LIMIT)) freq_next = -18'(FREQ_LIMIT);

    step = freq_next >>> FREQ_SHIFT;
    if (raise) step = step + 18'(kp_now);
    if (lower) step = step - 18'(kp_now);
    if (step > 18'(SLEW_LIMIT)) step = 18'(SLEW_LIMIT);
    if (step < -18'(SLEW_LIMIT)) step = -18'(SLEW_LIMIT);
  end

  assign code = phase[PHASE_BITS-1:PHASE_FRACTION];
  assign freq = integral;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= '0;
      integral   <= '0;
      last_edges <= '0;
      last_group <= '0;
      pi_code    <= '0;
    end else begin
      if (valid) begin
        last_edges <= edges;
        last_group <= word[127:120];
      end
      if (hold_code) begin
        phase <= {code_in, {PHASE_FRACTION{1'b0}}};
      end else if (valid && run) begin
        integral <= freq_next[15:0];
        phase    <= phase + PHASE_BITS'(step);
      end
      pi_code <= code ^ (code >> 1);
    end
  end

endmodule
