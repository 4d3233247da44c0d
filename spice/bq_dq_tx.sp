* One DQ transmitter
.subckt bq_dq_tx d0 d1 d2 d3 d4 d5 d6 d7 ck ckb pa pb pc pd pad dm dp vdd vddq vpd vss params: n=30 w=0

* serialiser
Xser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb pa pb pc pd q0 q1 q2 q3 vdd vss bq_ser8to4

* 4:1 muxes to the pad
Xdrv q0 q1 q2 q3 pa pb pc pd pad dm dp vdd vddq vpd vss bq_dq_drv n={n} w={w}
.ends
