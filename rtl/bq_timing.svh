// Bring-up timing in word clocks

// Trim, with cal held for at least the VPD discharge
localparam int TRIM_STEP_CLOCKS = 64;
localparam int CAL_CLOCKS = 480;

// Equal synchronised samples for a decision
localparam int STABLE_CLOCKS = 2;

// Settle, at least twice the slowest VPD start-up (448 clocks at ss)
localparam int SETTLE_CLOCKS = 512;

// ZQ
localparam int ZQ_STEP_CLOCKS = 8;

// Watchdogs, the trim one below CAL_CLOCKS
localparam int TRIM_WATCHDOG_CLOCKS = 448;
localparam int SETTLE_WATCHDOG_CLOCKS = 576;
localparam int ZQ_WATCHDOG_CLOCKS = 256;
