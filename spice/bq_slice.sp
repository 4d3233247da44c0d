* SST driver slice
.subckt bq_slice pug pdg pad vddq vss params: m=1

* Carry m on every device by hand, because ngspice does not pass an instance multiplier on to OSDI
* devices. Floor it at 1e-3 so that a group at m = 0 keeps a DC path at its internal nodes.

* pull-up leg
Npu pu_drain pug vddq vddq pmos_lvt l=20n nfin=17 m={max(m,1e-3)} $ 460 ohm at VDDQ/2 typical, 30% of the 1.5 kohm slice
Rpu pu_drain pad {1040*rspread} m={max(m,1e-3)} $ 70% of the slice, so the transistor share stays small over corners

* pull-down leg
Rpd pad pd_drain {1040*rspread} m={max(m,1e-3)} $ equal to Rpu, so the legs match where both transistors drop the same
Npd pd_drain pdg vss vss nmos_lvt l=20n nfin=20 m={max(m,1e-3)} $ matches the pull-up at VPD 0.45 to 0.50 V over corners

* wire load
Cpu_drain pu_drain vss {0.15f*wscale} m={max(m,1e-3)}
Cpd_drain pd_drain vss {0.15f*wscale} m={max(m,1e-3)}
.ends
