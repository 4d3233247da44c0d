* Bias error amplifier
.subckt bq_opamp inp inn trim0 trim1 trim2 trim3 trim4 trim5 cal ibias out sense vdd vss

* reference stack, 10 uA drawn from ibias
* Build every trim source and this diode as eight devices in series, because l is fixed at 20 nm and a
* single fin at under 1 uA mismatches by about 80%. The stack acts as one long channel.
Nbias0 bias_1 ibias vdd vdd pmos_lvt l=20n nfin=32 $ 32 fins put the diode at the current density of the trim sources
Nbias1 bias_2 ibias bias_1 vdd pmos_lvt l=20n nfin=32 $ as Nbias0, one stack
Nbias2 bias_3 ibias bias_2 vdd pmos_lvt l=20n nfin=32 $ as Nbias0, one stack
Nbias3 bias_4 ibias bias_3 vdd pmos_lvt l=20n nfin=32 $ as Nbias0, one stack
Nbias4 bias_5 ibias bias_4 vdd pmos_lvt l=20n nfin=32 $ as Nbias0, one stack
Nbias5 bias_6 ibias bias_5 vdd pmos_lvt l=20n nfin=32 $ as Nbias0, one stack
Nbias6 bias_7 ibias bias_6 vdd pmos_lvt l=20n nfin=32 $ as Nbias0, one stack
Nbias7 ibias ibias bias_7 vdd pmos_lvt l=20n nfin=32 $ as Nbias0, one stack

* constant-gm reference
* Bias the input pair from a loop whose gm is set by Rref, so that a trim current copied from ibias
* gives a step in volts that does not follow kT/q. The step then scales with Rref and its spread.
* Build each device of the loop as a stack, and the tail as a stack of the same depth, because a few
* millivolts of threshold in the loop move its current, and the step, by several percent. A stack acts
* as one long channel, so many fins in series match well at the pair's density.
Nref_a0 ref_a_1 pbias vdd vdd pmos_lvt l=20n nfin=256 $ four deep at 256 fins acts as 64 fins, so its 14.6 uA is the input pair's density and the pair's gm follows this stack's gm
Nref_a1 ref_a_2 pbias ref_a_1 vdd pmos_lvt l=20n nfin=256 $ as Nref_a0, one stack
Nref_a2 ref_a_3 pbias ref_a_2 vdd pmos_lvt l=20n nfin=256 $ as Nref_a0, one stack
Nref_a3 pbias pbias ref_a_3 vdd pmos_lvt l=20n nfin=256 $ as Nref_a0, one stack
Nref_b0 ref_b_1 pbias degen vdd pmos_lvt l=20n nfin=2048 $ eight times Nref_a, so Nref_a's gm is near ln 8 over Rref and the 60 mV across Rref dwarfs the stacks' threshold mismatch
Nref_b1 ref_b_2 pbias ref_b_1 vdd pmos_lvt l=20n nfin=2048 $ as Nref_b0, one stack
Nref_b2 ref_b_3 pbias ref_b_2 vdd pmos_lvt l=20n nfin=2048 $ as Nref_b0, one stack
Nref_b3 ref_n pbias ref_b_3 vdd pmos_lvt l=20n nfin=2048 $ as Nref_b0, one stack
Rref vdd degen {4.2k*rspread} $ ideal, because the kit has none, and spread with rspread like the slice resistors
Nref_c0 ref_c_1 ref_n vss vss nmos_lvt l=20n nfin=16 $ twelve deep, so the mirror sits at about 0.4 V in strong inversion, where a threshold error costs a third of the current it would in weak inversion
Nref_c1 ref_c_2 ref_n ref_c_1 vss nmos_lvt l=20n nfin=16 $ as Nref_c0, one stack
Nref_c2 ref_c_3 ref_n ref_c_2 vss nmos_lvt l=20n nfin=16 $ as Nref_c0, one stack
Nref_c3 ref_c_4 ref_n ref_c_3 vss nmos_lvt l=20n nfin=16 $ as Nref_c0, one stack
Nref_c4 ref_c_5 ref_n ref_c_4 vss nmos_lvt l=20n nfin=16 $ as Nref_c0, one stack
Nref_c5 ref_c_6 ref_n ref_c_5 vss nmos_lvt l=20n nfin=16 $ as Nref_c0, one stack
Nref_c6 ref_c_7 ref_n ref_c_6 vss nmos_lvt l=20n nfin=16 $ as Nref_c0, one stack
Nref_c7 ref_c_8 ref_n ref_c_7 vss nmos_lvt l=20n nfin=16 $ as Nref_c0, one stack
Nref_c8 ref_c_9 ref_n ref_c_8 vss nmos_lvt l=20n nfin=16 $ as Nref_c0, one stack
Nref_c9 ref_c_10 ref_n ref_c_9 vss nmos_lvt l=20n nfin=16 $ as Nref_c0, one stack
Nref_c10 ref_c_11 ref_n ref_c_10 vss nmos_lvt l=20n nfin=16 $ as Nref_c0, one stack
Nref_c11 ref_n ref_n ref_c_11 vss nmos_lvt l=20n nfin=16 $ as Nref_c0, one stack
Nref_d0 ref_d_1 ref_n vss vss nmos_lvt l=20n nfin=16 $ matches Nref_c0, so Nref_a and Nref_b carry equal currents
Nref_d1 ref_d_2 ref_n ref_d_1 vss nmos_lvt l=20n nfin=16 $ as Nref_d0, one stack
Nref_d2 ref_d_3 ref_n ref_d_2 vss nmos_lvt l=20n nfin=16 $ as Nref_d0, one stack
Nref_d3 ref_d_4 ref_n ref_d_3 vss nmos_lvt l=20n nfin=16 $ as Nref_d0, one stack
Nref_d4 ref_d_5 ref_n ref_d_4 vss nmos_lvt l=20n nfin=16 $ as Nref_d0, one stack
Nref_d5 ref_d_6 ref_n ref_d_5 vss nmos_lvt l=20n nfin=16 $ as Nref_d0, one stack
Nref_d6 ref_d_7 ref_n ref_d_6 vss nmos_lvt l=20n nfin=16 $ as Nref_d0, one stack
Nref_d7 ref_d_8 ref_n ref_d_7 vss nmos_lvt l=20n nfin=16 $ as Nref_d0, one stack
Nref_d8 ref_d_9 ref_n ref_d_8 vss nmos_lvt l=20n nfin=16 $ as Nref_d0, one stack
Nref_d9 ref_d_10 ref_n ref_d_9 vss nmos_lvt l=20n nfin=16 $ as Nref_d0, one stack
Nref_d10 ref_d_11 ref_n ref_d_10 vss nmos_lvt l=20n nfin=16 $ as Nref_d0, one stack
Nref_d11 pbias ref_n ref_d_11 vss nmos_lvt l=20n nfin=16 $ as Nref_d0, one stack

* reference start-up
* Pull pbias down while the reference carries no current, because the loop also holds at zero.
Nstart_src kick ibias vdd vdd pmos_lvt l=20n nfin=1 $ about 3 uA, well below what Nstart_sense sinks once the reference runs
Nstart_sense kick ref_n vss vss nmos_lvt l=20n nfin=2 $ two fins at the mirror's 0.4 V hold kick near vss while the reference runs
Nstart_kick pbias kick vss vss nmos_lvt l=20n nfin=1 $ minimum, so its leakage into pbias stays near 1 nA

* input switches
* Steer the inverting input to inp while cal is high, and open it from the pin, so the trim search sees a true zero input.
Ncal_inv_p calb cal vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ncal_inv_n calb cal vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nrun_n inn calb minus vss nmos_lvt l=20n nfin=2 $ carries no DC current, only the input gate charge
Nrun_p inn cal minus vdd pmos_lvt l=20n nfin=2 $ passes the 0.35 V common mode where the NMOS alone is weak
Nshort_n inp cal minus vss nmos_lvt l=20n nfin=2 $ same as the run switch, so the charge it injects matches
Nshort_p inp calb minus vdd pmos_lvt l=20n nfin=2 $ same as the run switch

* first stage
Ntail0 tail_1 pbias vdd vdd pmos_lvt l=20n nfin=1024 $ 57 uA at tt, four times Nref_a at the same depth
Ntail1 tail_2 pbias tail_1 vdd pmos_lvt l=20n nfin=1024 $ as Ntail0, one stack
Ntail2 tail_3 pbias tail_2 vdd pmos_lvt l=20n nfin=1024 $ as Ntail0, one stack
Ntail3 tail pbias tail_3 vdd pmos_lvt l=20n nfin=1024 $ as Ntail0, one stack
Nin_p first inp tail vdd pmos_lvt l=20n nfin=128 $ 0.22 uA a fin, the density of the Nref_a stack, and 2.3 mV offset sigma
Nin_m diode minus tail vdd pmos_lvt l=20n nfin=128 $ matches Nin_p
Nload_d diode diode vss vss nmos_lvt l=20n nfin=128 $ 128 fins hold the load's share of the input offset to 2.5 mV sigma a device
Nload_o first diode vss vss nmos_lvt l=20n nfin=128 $ mirrors the diode side
* Hold the first stage's gain near the pair's gm times Rfirst, because the devices' own output resistance
* rises at -40 C and the loop crossover at the toggling load rises with it (76.5 MHz and 49.6 degrees at
* ss models, -40 C and 0.665 V without Rfirst). Rfirst also raises the pole at first, and it carries no
* current while the stage is balanced.
Rfirst first diode {50k*rspread} $ ideal, because the kit has none, and spread with rspread like Rref, so the pair's gm times Rfirst does not spread

* second stage
Ngain out first vss vss nmos_lvt l=20n nfin=64 $ the load's current density, so the stage balances without offset, and few fins keep the first pole clear of the loop crossover
* Keep Nsource a single device. A stack's output resistance adds about 5 dB to the op-amp and moves the
* regulator's crossover at the toggling load from 55 to 75 MHz, where the margin falls to about 40 degrees.
Nsource out pbias vdd vdd pmos_lvt l=20n nfin=64 $ 18 uA at tt, the current that Ngain carries at the load's density

* trim sense
* Read by the trim loop in cal only, when out sits at a rail, so a minimum inverter is enough.
Nsense_p sense out vdd vdd pmos_lvt l=20n nfin=1 $ minimum, loads out by well under a fin of the 15 fF pass gate
Nsense_n sense out vss vss nmos_lvt l=20n nfin=1 $ minimum, loads out by well under a fin of the 15 fF pass gate

* trim sources, about 0.9 uA a unit
* Each bit is a stack like the reference, with the unit's 3 fins times its weight, so a unit mismatches by
* about 8% and the top bit's step by about 0.5 LSB (one sigma).
Nunit0_0 unit0_1 ibias vdd vdd pmos_lvt l=20n nfin=3 $ one unit, eight deep for matching
Nunit0_1 unit0_2 ibias unit0_1 vdd pmos_lvt l=20n nfin=3 $ as Nunit0_0, one stack
Nunit0_2 unit0_3 ibias unit0_2 vdd pmos_lvt l=20n nfin=3 $ as Nunit0_0, one stack
Nunit0_3 unit0_4 ibias unit0_3 vdd pmos_lvt l=20n nfin=3 $ as Nunit0_0, one stack
Nunit0_4 unit0_5 ibias unit0_4 vdd pmos_lvt l=20n nfin=3 $ as Nunit0_0, one stack
Nunit0_5 unit0_6 ibias unit0_5 vdd pmos_lvt l=20n nfin=3 $ as Nunit0_0, one stack
Nunit0_6 unit0_7 ibias unit0_6 vdd pmos_lvt l=20n nfin=3 $ as Nunit0_0, one stack
Nunit0_7 tap0 ibias unit0_7 vdd pmos_lvt l=20n nfin=3 $ as Nunit0_0, one stack
Nunit1_0 unit1_1 ibias vdd vdd pmos_lvt l=20n nfin=6 $ two units, eight deep for matching
Nunit1_1 unit1_2 ibias unit1_1 vdd pmos_lvt l=20n nfin=6 $ as Nunit1_0, one stack
Nunit1_2 unit1_3 ibias unit1_2 vdd pmos_lvt l=20n nfin=6 $ as Nunit1_0, one stack
Nunit1_3 unit1_4 ibias unit1_3 vdd pmos_lvt l=20n nfin=6 $ as Nunit1_0, one stack
Nunit1_4 unit1_5 ibias unit1_4 vdd pmos_lvt l=20n nfin=6 $ as Nunit1_0, one stack
Nunit1_5 unit1_6 ibias unit1_5 vdd pmos_lvt l=20n nfin=6 $ as Nunit1_0, one stack
Nunit1_6 unit1_7 ibias unit1_6 vdd pmos_lvt l=20n nfin=6 $ as Nunit1_0, one stack
Nunit1_7 tap1 ibias unit1_7 vdd pmos_lvt l=20n nfin=6 $ as Nunit1_0, one stack
Nunit2_0 unit2_1 ibias vdd vdd pmos_lvt l=20n nfin=12 $ four units, eight deep for matching
Nunit2_1 unit2_2 ibias unit2_1 vdd pmos_lvt l=20n nfin=12 $ as Nunit2_0, one stack
Nunit2_2 unit2_3 ibias unit2_2 vdd pmos_lvt l=20n nfin=12 $ as Nunit2_0, one stack
Nunit2_3 unit2_4 ibias unit2_3 vdd pmos_lvt l=20n nfin=12 $ as Nunit2_0, one stack
Nunit2_4 unit2_5 ibias unit2_4 vdd pmos_lvt l=20n nfin=12 $ as Nunit2_0, one stack
Nunit2_5 unit2_6 ibias unit2_5 vdd pmos_lvt l=20n nfin=12 $ as Nunit2_0, one stack
Nunit2_6 unit2_7 ibias unit2_6 vdd pmos_lvt l=20n nfin=12 $ as Nunit2_0, one stack
Nunit2_7 tap2 ibias unit2_7 vdd pmos_lvt l=20n nfin=12 $ as Nunit2_0, one stack
Nunit3_0 unit3_1 ibias vdd vdd pmos_lvt l=20n nfin=24 $ eight units, eight deep for matching
Nunit3_1 unit3_2 ibias unit3_1 vdd pmos_lvt l=20n nfin=24 $ as Nunit3_0, one stack
Nunit3_2 unit3_3 ibias unit3_2 vdd pmos_lvt l=20n nfin=24 $ as Nunit3_0, one stack
Nunit3_3 unit3_4 ibias unit3_3 vdd pmos_lvt l=20n nfin=24 $ as Nunit3_0, one stack
Nunit3_4 unit3_5 ibias unit3_4 vdd pmos_lvt l=20n nfin=24 $ as Nunit3_0, one stack
Nunit3_5 unit3_6 ibias unit3_5 vdd pmos_lvt l=20n nfin=24 $ as Nunit3_0, one stack
Nunit3_6 unit3_7 ibias unit3_6 vdd pmos_lvt l=20n nfin=24 $ as Nunit3_0, one stack
Nunit3_7 tap3 ibias unit3_7 vdd pmos_lvt l=20n nfin=24 $ as Nunit3_0, one stack
Nunit4_0 unit4_1 ibias vdd vdd pmos_lvt l=20n nfin=48 $ sixteen units, eight deep for matching
Nunit4_1 unit4_2 ibias unit4_1 vdd pmos_lvt l=20n nfin=48 $ as Nunit4_0, one stack
Nunit4_2 unit4_3 ibias unit4_2 vdd pmos_lvt l=20n nfin=48 $ as Nunit4_0, one stack
Nunit4_3 unit4_4 ibias unit4_3 vdd pmos_lvt l=20n nfin=48 $ as Nunit4_0, one stack
Nunit4_4 unit4_5 ibias unit4_4 vdd pmos_lvt l=20n nfin=48 $ as Nunit4_0, one stack
Nunit4_5 unit4_6 ibias unit4_5 vdd pmos_lvt l=20n nfin=48 $ as Nunit4_0, one stack
Nunit4_6 unit4_7 ibias unit4_6 vdd pmos_lvt l=20n nfin=48 $ as Nunit4_0, one stack
Nunit4_7 tap4 ibias unit4_7 vdd pmos_lvt l=20n nfin=48 $ as Nunit4_0, one stack

* trim switches, sign and magnitude
* A set bit sources its weight into one side of the first stage, and trim5 picks the side.
Nbit0 tap0 trim0 trim_sum vss nmos_lvt l=20n nfin=2 $ switch, wide enough to keep the source saturated
Nbit1 tap1 trim1 trim_sum vss nmos_lvt l=20n nfin=2 $ switch
Nbit2 tap2 trim2 trim_sum vss nmos_lvt l=20n nfin=2 $ switch
Nbit3 tap3 trim3 trim_sum vss nmos_lvt l=20n nfin=4 $ switch, wider for the larger current
Nbit4 tap4 trim4 trim_sum vss nmos_lvt l=20n nfin=4 $ switch, wider for the larger current
Nsign_inv_p signb trim5 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nsign_inv_n signb trim5 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nsign_pos trim_sum signb diode vss nmos_lvt l=20n nfin=4 $ steers the sum to the diode side while trim5 is low
Nsign_neg trim_sum trim5 first vss nmos_lvt l=20n nfin=4 $ steers the sum to the output side while trim5 is high

* clear-bit ties
* Tie the tap of a clear bit to vdd, because its stack has no other DC path and floats on leakage, which
* left the loop without an operating point at ss models and -40 C. A clear stack then carries no current.
Ntie0 tap0 trim0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, and off while the bit is set
Ntie1 tap1 trim1 vdd vdd pmos_lvt l=20n nfin=1 $ as Ntie0
Ntie2 tap2 trim2 vdd vdd pmos_lvt l=20n nfin=1 $ as Ntie0
Ntie3 tap3 trim3 vdd vdd pmos_lvt l=20n nfin=1 $ as Ntie0
Ntie4 tap4 trim4 vdd vdd pmos_lvt l=20n nfin=1 $ as Ntie0

* wire load
Cpbias pbias vss {0.15f*wscale}
Cdegen degen vss {0.15f*wscale}
Cref_n ref_n vss {0.15f*wscale}
Ckick kick vss {0.15f*wscale}
Ccalb calb vss {0.15f*wscale}
Cminus minus vss {0.15f*wscale}
Ctail tail vss {0.15f*wscale}
Cfirst first vss {0.15f*wscale}
Cdiode diode vss {0.15f*wscale}
Cout out vss {0.15f*wscale}
Csense sense vss {0.15f*wscale}
Ctrim_sum trim_sum vss {0.15f*wscale}
Csignb signb vss {0.15f*wscale}
Ctap0 tap0 vss {0.15f*wscale}
Ctap1 tap1 vss {0.15f*wscale}
Ctap2 tap2 vss {0.15f*wscale}
Ctap3 tap3 vss {0.15f*wscale}
Ctap4 tap4 vss {0.15f*wscale}
Cbias_1 bias_1 vss {0.15f*wscale}
Cbias_2 bias_2 vss {0.15f*wscale}
Cbias_3 bias_3 vss {0.15f*wscale}
Cbias_4 bias_4 vss {0.15f*wscale}
Cbias_5 bias_5 vss {0.15f*wscale}
Cbias_6 bias_6 vss {0.15f*wscale}
Cbias_7 bias_7 vss {0.15f*wscale}
Cunit0_1 unit0_1 vss {0.15f*wscale}
Cunit0_2 unit0_2 vss {0.15f*wscale}
Cunit0_3 unit0_3 vss {0.15f*wscale}
Cunit0_4 unit0_4 vss {0.15f*wscale}
Cunit0_5 unit0_5 vss {0.15f*wscale}
Cunit0_6 unit0_6 vss {0.15f*wscale}
Cunit0_7 unit0_7 vss {0.15f*wscale}
Cunit1_1 unit1_1 vss {0.15f*wscale}
Cunit1_2 unit1_2 vss {0.15f*wscale}
Cunit1_3 unit1_3 vss {0.15f*wscale}
Cunit1_4 unit1_4 vss {0.15f*wscale}
Cunit1_5 unit1_5 vss {0.15f*wscale}
Cunit1_6 unit1_6 vss {0.15f*wscale}
Cunit1_7 unit1_7 vss {0.15f*wscale}
Cunit2_1 unit2_1 vss {0.15f*wscale}
Cunit2_2 unit2_2 vss {0.15f*wscale}
Cunit2_3 unit2_3 vss {0.15f*wscale}
Cunit2_4 unit2_4 vss {0.15f*wscale}
Cunit2_5 unit2_5 vss {0.15f*wscale}
Cunit2_6 unit2_6 vss {0.15f*wscale}
Cunit2_7 unit2_7 vss {0.15f*wscale}
Cunit3_1 unit3_1 vss {0.15f*wscale}
Cunit3_2 unit3_2 vss {0.15f*wscale}
Cunit3_3 unit3_3 vss {0.15f*wscale}
Cunit3_4 unit3_4 vss {0.15f*wscale}
Cunit3_5 unit3_5 vss {0.15f*wscale}
Cunit3_6 unit3_6 vss {0.15f*wscale}
Cunit3_7 unit3_7 vss {0.15f*wscale}
Cunit4_1 unit4_1 vss {0.15f*wscale}
Cunit4_2 unit4_2 vss {0.15f*wscale}
Cunit4_3 unit4_3 vss {0.15f*wscale}
Cunit4_4 unit4_4 vss {0.15f*wscale}
Cunit4_5 unit4_5 vss {0.15f*wscale}
Cunit4_6 unit4_6 vss {0.15f*wscale}
Cunit4_7 unit4_7 vss {0.15f*wscale}
Cref_a_1 ref_a_1 vss {0.15f*wscale}
Cref_a_2 ref_a_2 vss {0.15f*wscale}
Cref_a_3 ref_a_3 vss {0.15f*wscale}
Cref_b_1 ref_b_1 vss {0.15f*wscale}
Cref_b_2 ref_b_2 vss {0.15f*wscale}
Cref_b_3 ref_b_3 vss {0.15f*wscale}
Cref_c_1 ref_c_1 vss {0.15f*wscale}
Cref_c_2 ref_c_2 vss {0.15f*wscale}
Cref_c_3 ref_c_3 vss {0.15f*wscale}
Cref_c_4 ref_c_4 vss {0.15f*wscale}
Cref_c_5 ref_c_5 vss {0.15f*wscale}
Cref_c_6 ref_c_6 vss {0.15f*wscale}
Cref_c_7 ref_c_7 vss {0.15f*wscale}
Cref_c_8 ref_c_8 vss {0.15f*wscale}
Cref_c_9 ref_c_9 vss {0.15f*wscale}
Cref_c_10 ref_c_10 vss {0.15f*wscale}
Cref_c_11 ref_c_11 vss {0.15f*wscale}
Cref_d_1 ref_d_1 vss {0.15f*wscale}
Cref_d_2 ref_d_2 vss {0.15f*wscale}
Cref_d_3 ref_d_3 vss {0.15f*wscale}
Cref_d_4 ref_d_4 vss {0.15f*wscale}
Cref_d_5 ref_d_5 vss {0.15f*wscale}
Cref_d_6 ref_d_6 vss {0.15f*wscale}
Cref_d_7 ref_d_7 vss {0.15f*wscale}
Cref_d_8 ref_d_8 vss {0.15f*wscale}
Cref_d_9 ref_d_9 vss {0.15f*wscale}
Cref_d_10 ref_d_10 vss {0.15f*wscale}
Cref_d_11 ref_d_11 vss {0.15f*wscale}
Ctail_1 tail_1 vss {0.15f*wscale}
Ctail_2 tail_2 vss {0.15f*wscale}
Ctail_3 tail_3 vss {0.15f*wscale}
.ends
