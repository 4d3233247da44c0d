* Bias error amplifier
.subckt bq_opamp inp inn trim0 trim1 trim2 trim3 trim4 trim5 cal ibias out sense vdd vss

* bias mirror, 10 uA drawn from ibias
Nbias ibias ibias vdd vdd pmos_lvt l=20n nfin=32 $ 0.31 uA a fin keeps every mirror in weak inversion for headroom

* input switches
* Steer the inverting input to inp while cal is high, and open it from the pin, so the trim search sees a true zero input.
Ncal_inv_p calb cal vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ncal_inv_n calb cal vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nrun_n inn calb minus vss nmos_lvt l=20n nfin=2 $ carries no DC current, only the input gate charge
Nrun_p inn cal minus vdd pmos_lvt l=20n nfin=2 $ passes the 0.35 V common mode where the NMOS alone is weak
Nshort_n inp cal minus vss nmos_lvt l=20n nfin=2 $ same as the run switch, so the charge it injects matches
Nshort_p inp calb minus vdd pmos_lvt l=20n nfin=2 $ same as the run switch

* first stage
Ntail tail ibias vdd vdd pmos_lvt l=20n nfin=64 $ 20 uA, twice the reference
Nin_p first inp tail vdd pmos_lvt l=20n nfin=32 $ 0.31 uA a fin, weak inversion for gain and a low source node that leaves the tail in saturation
Nin_m diode minus tail vdd pmos_lvt l=20n nfin=32 $ matches the other input, 4.6 mV sigma a device
Nload_d diode diode vss vss nmos_lvt l=20n nfin=4 $ 2.5 uA a fin, same density as the second stage
Nload_o first diode vss vss nmos_lvt l=20n nfin=4 $ mirrors the diode side

* second stage
Ngain out first vss vss nmos_lvt l=20n nfin=32 $ eight times the load mirror, so 80 uA balances the current source
Nsource out ibias vdd vdd pmos_lvt l=20n nfin=256 $ 80 uA, enough to move the pass gate in a few ns

* trim sense
* Read by the trim loop in cal only, when out sits at a rail, so a minimum inverter is enough.
Nsense_p sense out vdd vdd pmos_lvt l=20n nfin=1 $ minimum, loads out by well under a fin of the 15 fF pass gate
Nsense_n sense out vss vss nmos_lvt l=20n nfin=1 $ minimum, loads out by well under a fin of the 15 fF pass gate

* trim reference
Ntrim_ref trim_bias ibias vdd vdd pmos_lvt l=20n nfin=32 $ copies the 10 uA reference
Ntrim_diode trim_bias trim_bias vss vss nmos_lvt l=20n nfin=48 $ 0.21 uA a unit fin, which is 1 mV of input offset at typical

* trim sinks, sign and magnitude
* A set bit sinks its weight from one side of the first stage, and trim5 picks the side.
Nunit0 tap0 trim_bias vss vss nmos_lvt l=20n nfin=1 $ one unit
Nunit1 tap1 trim_bias vss vss nmos_lvt l=20n nfin=2 $ two units
Nunit2 tap2 trim_bias vss vss nmos_lvt l=20n nfin=4 $ four units
Nunit3 tap3 trim_bias vss vss nmos_lvt l=20n nfin=8 $ eight units
Nunit4 tap4 trim_bias vss vss nmos_lvt l=20n nfin=16 $ sixteen units
Nbit0 trim_sum trim0 tap0 vss nmos_lvt l=20n nfin=2 $ switch, wide enough to keep the sink saturated
Nbit1 trim_sum trim1 tap1 vss nmos_lvt l=20n nfin=2 $ switch
Nbit2 trim_sum trim2 tap2 vss nmos_lvt l=20n nfin=2 $ switch
Nbit3 trim_sum trim3 tap3 vss nmos_lvt l=20n nfin=4 $ switch, wider for the larger current
Nbit4 trim_sum trim4 tap4 vss nmos_lvt l=20n nfin=4 $ switch, wider for the larger current
Nsign_inv_p signb trim5 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nsign_inv_n signb trim5 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nsign_pos first signb trim_sum vss nmos_lvt l=20n nfin=4 $ steers the sum to the output side while trim5 is low
Nsign_neg diode trim5 trim_sum vss nmos_lvt l=20n nfin=4 $ steers the sum to the diode side while trim5 is high

* wire load
Ccalb calb vss {0.15f*wscale}
Cminus minus vss {0.15f*wscale}
Ctail tail vss {0.15f*wscale}
Cfirst first vss {0.15f*wscale}
Cdiode diode vss {0.15f*wscale}
Cout out vss {0.15f*wscale}
Ctrim_bias trim_bias vss {0.15f*wscale}
Ctap0 tap0 vss {0.15f*wscale}
Ctap1 tap1 vss {0.15f*wscale}
Ctap2 tap2 vss {0.15f*wscale}
Ctap3 tap3 vss {0.15f*wscale}
Ctap4 tap4 vss {0.15f*wscale}
Ctrim_sum trim_sum vss {0.15f*wscale}
Csignb signb vss {0.15f*wscale}
Csense sense vss {0.15f*wscale}
.ends
