// Bring-up timing in word clocks

// Trim, with cal held for at least the VPD discharge
localparam int TRIM_STEP_CLOCKS = 64;
localparam int CAL_CLOCKS = 480;

// Equal synchronised samples for a decision
localparam int STABLE_CLOCKS = 2;

// Settle, at least twice the slowest VPD start-up that the bias bench measures
localparam int SETTLE_CLOCKS = 512;

// ZQ
localparam int ZQ_STEP_CLOCKS = 8;

// Watchdogs, the trim one below CAL_CLOCKS
localparam int TRIM_WATCHDOG_CLOCKS = 448;
localparam int SETTLE_WATCHDOG_CLOCKS = 576;
localparam int ZQ_WATCHDOG_CLOCKS = 256;

// Read training, a delay code held for the latency, the checkers' lock and a count
localparam int READ_LATENCY_CLOCKS = 4;
localparam int READ_LOCK_CLOCKS = 3;
localparam int READ_COUNT_CLOCKS = 16;

// One VREF time constant at ss for a step, about five for a jump
localparam int READ_STEP_CLOCKS = 18;
localparam int READ_JUMP_CLOCKS = 90;

// Read watchdog, above 64 delay codes, 64 VREF codes and three jumps
localparam int READ_WATCHDOG_CLOCKS = 6144;
