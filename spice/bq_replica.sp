* Bias replica segment
.subckt bq_replica vddq vpd mid vss

* pull-up half, pull-down held off
Xpullup vss vss mid vddq vss bq_slice m=4 $ four slices average out slice mismatch

* pull-down half, pull-up held off
Xpulldown vddq vpd mid vddq vss bq_slice m=4 $ same count as the pull-up half, so mid sits at VDDQ/2 when they match

* wire load
Cmid mid vss {0.15f*wscale}
.ends
