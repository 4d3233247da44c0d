* DRAM fixture transmitter
.subckt dram_tx q0 q1 q2 q3 pa pb pc pd pin vdd vddq vpd vss params: n=30 w=0

* lane's own driver
* The fixture reuses the lane's 4:1 muxes, predrivers and slices, so the read eye carries the
* same equalisation as the write eye and makes no claim for a DRAM's own driver.
Xdrv q0 q1 q2 q3 pa pb pc pd pin dm dp vdd vddq vpd vss bq_dq_drv n={n} w={w}

* pin load
Cpin pin vss 50f $ with the driver's 200 fF, the DRAM pin's stated 250 fF
.ends dram_tx
