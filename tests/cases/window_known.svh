// ZQ window
// n_ff 23.41, n_ss 38.77
localparam int ZQ_CODE_MIN = 23;
localparam int ZQ_CODE_MAX = 39;
