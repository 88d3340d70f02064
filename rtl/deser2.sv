module deser2 (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [79:0]  din,
    output logic [127:0] word,
    output logic [31:0]  edges,
    output logic         valid
);

  logic         second;
  logic [63:0]  first_data;
  logic [15:0]  first_edges;
  logic [63:0]  data_now;
  logic [15:0]  edges_now;

  // din[8*s + j] is stream s at 1.25 GHz cycle j; put bits in time order
  for (genvar j = 0; j < 8; j++) begin : group
    for (genvar k = 0; k < 8; k++) begin : stream
      assign data_now[8*j + k] = din[8*k + j];
    end
    assign edges_now[2*j]     = din[64 + j];
    assign edges_now[2*j + 1] = din[72 + j];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      second      <= 1'b0;
      first_data  <= '0;
      first_edges <= '0;
      word        <= '0;
      edges       <= '0;
      valid       <= 1'b0;
    end else begin
      second <= !second;
      valid  <= second;
      if (!second) begin
        first_data  <= data_now;
        first_edges <= edges_now;
      end else begin
        word  <= {data_now, first_data};
        edges <= {edges_now, first_edges};
      end
    end
  end

endmodule
