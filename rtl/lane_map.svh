// edge samples kept in each 8-bit group: e[k] is the transition after data bit EDGE_AFTER[k]
localparam int EDGE_AFTER [2] = '{2, 3};
