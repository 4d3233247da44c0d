// Bring-up timing in word clocks

localparam int TRIM_STEP_CLOCKS = 17;
localparam int CAL_CLOCKS = 300;  // at least the discharge
localparam int STABLE_CLOCKS = 3;
localparam int SETTLE_CLOCKS = 1001;
localparam int TRIM_WATCHDOG_CLOCKS = 250;
localparam int SETTLE_WATCHDOG_CLOCKS = 1100;
localparam int ZQ_WATCHDOG_CLOCKS = 190;
