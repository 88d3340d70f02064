// edge samples kept in each 8-bit group: e[k] is the transition after data bit EDGE_AFTER[k]
// of the group that d[7:0] delivers EDGE_WORD_LEAD words later; each edge stream is retimed on
// cki and then by its data stream's own phases, so it trails that stream by one 5 GHz period
// and its kept sample lands beside the data stream's last bit of the group
localparam int EDGE_AFTER [2] = '{5, 4};
localparam int EDGE_WORD_LEAD = 0;
