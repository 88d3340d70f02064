// edge samples kept in each 8-bit group: e[k] is the transition after data bit EDGE_AFTER[k]
// of the group that d[7:0] delivers EDGE_WORD_LEAD words later, since the edge path has one
// 1.25 GHz stage fewer than the data path
localparam int EDGE_AFTER [2] = '{1, 0};
localparam int EDGE_WORD_LEAD = 1;
