* VPD pass regulator
.subckt bq_vpdreg gate cal vpd vdd vss

* cal inverse
Ncal_inv_p calb cal vdd vdd pmos_lvt l=20n nfin=2 $ drives the four switch gates below
Ncal_inv_n calb cal vss vss nmos_lvt l=20n nfin=2 $ drives the four switch gates below

* gate switch
* Open the op-amp output from the pass gate during cal, so the trim search can still read the output swing.
Ngate_n gate calb pass_gate vss nmos_lvt l=20n nfin=8 $ the switch pole with the 15 fF pass gate sits far above the loop crossover
Ngate_p gate cal pass_gate vdd pmos_lvt l=20n nfin=8 $ carries the upper half of the gate range
Nhold pass_gate calb vdd vdd pmos_lvt l=20n nfin=4 $ holds the pass device off while cal is high

* pass device
Npass vpd pass_gate vdd vdd pmos_lvt l=20n nfin=40 m=6 $ 1.9 mA at ss with the gate at 0.2 V, three times the toggling load of ten pins

* bleeder
Nbleed vpd vdd vss vss nmos_lvt l=20n nfin=3 $ gate at VDD, resistor-like, about 100 uA at VPD 0.48 V typical

* cal discharge
* Pull VPD low while cal is high, because the 100 uA bleeder alone needs microseconds to empty C_dec.
Ndischarge vpd cal vss vss nmos_lvt l=20n nfin=128 $ takes C_dec below the lowest VPD target within the 500 ns of trim

* decoupling
Cdec vpd vss 4n $ ideal, set by phase margin at the toggling load, 1 nF leaves 53 degrees at typical

* wire load
Ccalb calb vss {0.15f*wscale}
Cpass_gate pass_gate vss {0.15f*wscale}
Cvpd vpd vss {0.15f*wscale}
.ends
