* Shared replica bias
.subckt bq_bias vddq trim0 trim1 trim2 trim3 trim4 trim5 cal ibias vpd mid sense vdd vss

* replica segment
Xreplica vddq vpd mid vss bq_replica

* VDDQ/2 reference
* Ideal resistors, because the kit has none. Their 5 kohm source impedance only feeds a gate.
Rtop vddq half 10k $ ideal, equal halves
Rbottom half vss 10k $ ideal, equal halves

* error amplifier
* mid goes to the inverting input, because the PMOS pass device inverts once more.
Xopamp half mid trim0 trim1 trim2 trim3 trim4 trim5 cal ibias gate sense vdd vss bq_opamp

* pass regulator
Xvpdreg gate cal vpd vdd vss bq_vpdreg

* wire load
Chalf half vss {0.15f*wscale}
Cgate gate vss {0.15f*wscale}
.ends
