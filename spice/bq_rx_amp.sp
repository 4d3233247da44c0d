* Receiver input amplifier
.subckt bq_rx_amp inp inn outp outn vdd vss params: m=1

* Carry m on every device by hand, because ngspice does not pass an instance multiplier on to OSDI
* devices. Floor it at 1e-3 so that a group at m = 0 keeps a DC path at its internal nodes.

* tail bias
Rbias vdd bias 1.1k m={max(m,1e-3)} $ stated ideal resistor, sets the reference from VDD less the diode's Vgs
Nbias bias bias vss vss nmos_lvt l=20n nfin=20 m={max(m,1e-3)} $ diode for the tail mirror
Ntail tail bias vss vss nmos_lvt l=20n nfin=40 m={max(m,1e-3)} $ twice the diode, and wide enough to stay saturated with both inputs at 0.45 V

* input pair
* The pair runs in weak inversion, where the gain is set by the load's drop over n kT/q. The drop
* is held near 0.12 V, so that the drains stay 0.1 V above the sources with both inputs at VDD.
Nin_p outn inp source_p vss nmos_lvt l=20n nfin=720 m={max(m,1e-3)} $ 26 mV / sqrt(720) a side gives 1.37 mV of offset sigma
Nin_n outp inn source_n vss nmos_lvt l=20n nfin=720 m={max(m,1e-3)} $ matches its partner
Rdegen_p source_p tail 20 m={max(m,1e-3)} $ stated ideal resistor, narrows the gain spread that temperature gives a weak-inversion pair
Rdegen_n source_n tail 20 m={max(m,1e-3)} $ stated ideal resistor, matches its partner

* loads
Rload_p vdd outp 500 m={max(m,1e-3)} $ stated ideal resistor, a drop small enough for inputs at VDD, and a pole far above 8 GHz
Rload_n vdd outn 500 m={max(m,1e-3)} $ stated ideal resistor, matches its partner

* wire loads
Cbias bias vss {0.15f*wscale} m={max(m,1e-3)}
Ctail tail vss {0.15f*wscale} m={max(m,1e-3)}
Csource_p source_p vss {0.15f*wscale} m={max(m,1e-3)}
Csource_n source_n vss {0.15f*wscale} m={max(m,1e-3)}
Coutp outp vss {0.15f*wscale} m={max(m,1e-3)}
Coutn outn vss {0.15f*wscale} m={max(m,1e-3)}
.ends bq_rx_amp
