* Bias parent for the delvtrand writer
.subckt bq_bias vddq vpd mid vdd vss
Xreplica vddq vpd mid vss bq_replica
Xopamp half mid gate vdd vss bq_opamp
Xvpdreg gate vpd vdd vss bq_vpdreg
.ends
