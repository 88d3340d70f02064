localparam int PHASE_FRACTION = 8;
localparam int FREQ_FRACTION = 14;
localparam int KP_RESET = 32;
localparam int KI_RESET = 32;
localparam int SLEW_LIMIT = 256;
localparam int LATENCY_WORDS = 2;
