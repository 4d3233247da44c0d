* Strobe delay line
.subckt bq_rx_dly inp inn code0 code1 code2 code3 code4 code5 out vdd vss

* tail bias
Nbias_p bias vss vdd vdd pmos_lvt l=20n nfin=2 $ always-on source into the diode, about 40 uA of reference
Nbias_n bias bias vss vss nmos_lvt l=20n nfin=2 $ diode for the tail mirrors

* true comparator
Ntail_t tail_t bias vss vss nmos_lvt l=20n nfin=4 $ twice the reference, so the pair switches fully on the amplifier's swing
Nin_tp mirror_t inp tail_t vss nmos_lvt l=20n nfin=6 $ the amplifier's outputs sit near 0.6 V, well above an NMOS pair's threshold
Nin_tn amp_t inn tail_t vss nmos_lvt l=20n nfin=6 $ matches its partner
Nmirror_td mirror_t mirror_t vdd vdd pmos_lvt l=20n nfin=4 $ mirror diode
Nmirror_to amp_t mirror_t vdd vdd pmos_lvt l=20n nfin=4 $ 1:1 mirror

* complement comparator
Ntail_c tail_c bias vss vss nmos_lvt l=20n nfin=4 $ same as the true side
Nin_cp mirror_c inn tail_c vss nmos_lvt l=20n nfin=6 $ same as the true side
Nin_cn amp_c inp tail_c vss nmos_lvt l=20n nfin=6 $ same as the true side
Nmirror_cd mirror_c mirror_c vdd vdd pmos_lvt l=20n nfin=4 $ same as the true side
Nmirror_co amp_c mirror_c vdd vdd pmos_lvt l=20n nfin=4 $ same as the true side

* first inverters with cross-coupled keepers
* The keepers make amp_t and amp_c cross together, so a rising and a falling strobe leave the stage
* after the same delay although each comparator's own output rises slower than it falls.
Nfirst_tp mid_t amp_t vdd vdd pmos_lvt l=20n nfin=6 $ about a third of the first loaded stage, threshold near the comparator's output middle
Nfirst_tn mid_t amp_t vss vss nmos_lvt l=20n nfin=6 $ balanced with the pull-up
Nfirst_cp mid_c amp_c vdd vdd pmos_lvt l=20n nfin=6 $ same as the true side
Nfirst_cn mid_c amp_c vss vss nmos_lvt l=20n nfin=6 $ same as the true side
Nkeep_tp mid_t mid_c vdd vdd pmos_lvt l=20n nfin=2 $ a third of the first inverter, aligns without latching
Nkeep_tn mid_t mid_c vss vss nmos_lvt l=20n nfin=2 $ same strength as the keeper pull-up
Nkeep_cp mid_c mid_t vdd vdd pmos_lvt l=20n nfin=2 $ same as the true keeper
Nkeep_cn mid_c mid_t vss vss nmos_lvt l=20n nfin=2 $ same as the true keeper
Ndummy_p dummy mid_c vdd vdd pmos_lvt l=20n nfin=19 $ loads mid_c as the first loaded stage loads mid_t
Ndummy_n dummy mid_c vss vss nmos_lvt l=20n nfin=19 $ loads mid_c as the first loaded stage loads mid_t


* code buffers
* A bit's buffers grow with its weight, as the switch fins they drive do.
Ncode_b0p bar0 code0 vdd vdd pmos_lvt l=20n nfin=2 $ drives 8 fins of p switch and 2 of hold
Ncode_b0n bar0 code0 vss vss nmos_lvt l=20n nfin=2 $ balanced with the pull-up
Ncode_t0p on0 bar0 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of n switch
Ncode_t0n on0 bar0 vss vss nmos_lvt l=20n nfin=1 $ balanced with the pull-up
Ncode_b1p bar1 code1 vdd vdd pmos_lvt l=20n nfin=4 $ drives 16 fins of p switch and 4 of hold
Ncode_b1n bar1 code1 vss vss nmos_lvt l=20n nfin=4 $ balanced with the pull-up
Ncode_t1p on1 bar1 vdd vdd pmos_lvt l=20n nfin=2 $ drives 16 fins of n switch
Ncode_t1n on1 bar1 vss vss nmos_lvt l=20n nfin=2 $ balanced with the pull-up
Ncode_b2p bar2 code2 vdd vdd pmos_lvt l=20n nfin=8 $ drives 32 fins of p switch and 8 of hold
Ncode_b2n bar2 code2 vss vss nmos_lvt l=20n nfin=8 $ balanced with the pull-up
Ncode_t2p on2 bar2 vdd vdd pmos_lvt l=20n nfin=4 $ drives 32 fins of n switch
Ncode_t2n on2 bar2 vss vss nmos_lvt l=20n nfin=4 $ balanced with the pull-up
Ncode_b3p bar3 code3 vdd vdd pmos_lvt l=20n nfin=16 $ drives 63 fins of p switch and 16 of hold
Ncode_b3n bar3 code3 vss vss nmos_lvt l=20n nfin=16 $ balanced with the pull-up
Ncode_t3p on3 bar3 vdd vdd pmos_lvt l=20n nfin=8 $ drives 63 fins of n switch
Ncode_t3n on3 bar3 vss vss nmos_lvt l=20n nfin=8 $ balanced with the pull-up
Ncode_b4p bar4 code4 vdd vdd pmos_lvt l=20n nfin=32 $ drives 126 fins of p switch and 32 of hold
Ncode_b4n bar4 code4 vss vss nmos_lvt l=20n nfin=32 $ balanced with the pull-up
Ncode_t4p on4 bar4 vdd vdd pmos_lvt l=20n nfin=16 $ drives 126 fins of n switch
Ncode_t4n on4 bar4 vss vss nmos_lvt l=20n nfin=16 $ balanced with the pull-up
Ncode_b5p bar5 code5 vdd vdd pmos_lvt l=20n nfin=64 $ drives 252 fins of p switch and 64 of hold
Ncode_b5n bar5 code5 vss vss nmos_lvt l=20n nfin=64 $ balanced with the pull-up
Ncode_t5p on5 bar5 vdd vdd pmos_lvt l=20n nfin=32 $ drives 252 fins of n switch
Ncode_t5n on5 bar5 vss vss nmos_lvt l=20n nfin=32 $ balanced with the pull-up

* loaded inverter chain
* Eight equal stages, so each strobe edge sees four rising and four falling loaded nodes. Each
* stage carries 7 or 8 load units at code 63.
Nstage1p stage1 mid_t vdd vdd pmos_lvt l=20n nfin=19 $ a step near 2 ps a unit at ss
Nstage1n stage1 mid_t vss vss nmos_lvt l=20n nfin=19 $ balanced with the pull-up
Nstage2p stage2 stage1 vdd vdd pmos_lvt l=20n nfin=19 $ same as stage 1
Nstage2n stage2 stage1 vss vss nmos_lvt l=20n nfin=19 $ balanced with the pull-up
Nstage3p stage3 stage2 vdd vdd pmos_lvt l=20n nfin=19 $ same as stage 1
Nstage3n stage3 stage2 vss vss nmos_lvt l=20n nfin=19 $ balanced with the pull-up
Nstage4p stage4 stage3 vdd vdd pmos_lvt l=20n nfin=19 $ same as stage 1
Nstage4n stage4 stage3 vss vss nmos_lvt l=20n nfin=19 $ balanced with the pull-up
Nstage5p stage5 stage4 vdd vdd pmos_lvt l=20n nfin=19 $ same as stage 1
Nstage5n stage5 stage4 vss vss nmos_lvt l=20n nfin=19 $ balanced with the pull-up
Nstage6p stage6 stage5 vdd vdd pmos_lvt l=20n nfin=19 $ same as stage 1
Nstage6n stage6 stage5 vss vss nmos_lvt l=20n nfin=19 $ balanced with the pull-up
Nstage7p stage7 stage6 vdd vdd pmos_lvt l=20n nfin=19 $ same as stage 1
Nstage7n stage7 stage6 vss vss nmos_lvt l=20n nfin=19 $ balanced with the pull-up
Nstage8p stage8 stage7 vdd vdd pmos_lvt l=20n nfin=19 $ same as stage 1
Nstage8n stage8 stage7 vss vss nmos_lvt l=20n nfin=19 $ balanced with the pull-up
Nout_p out stage8 vdd vdd pmos_lvt l=20n nfin=4 $ restores the edge for the clock buffers
Nout_n out stage8 vss vss nmos_lvt l=20n nfin=4 $ balanced with the pull-up

* switched loads
* A unit is a transmission gate onto a gate capacitor, and a hold device that grounds the
* capacitor while the gate is off. Its devices hold about 2 fF against the 0.15 fF wire of its
* own load net, so doubled wires lengthen a step by about 7%. Bits 3 to 5 put 1, 2 and 4 units on
* every stage, bit 2 one unit on stages 1 to 4, bit 1 one on stages 5 and 6, and bit 0 half a
* unit on stages 7 and 8, so every bit loads as many rising as falling nodes.

* bit 0
* A half unit carries a whole wire, so its capacitor is trimmed for the second wire of bit 0.
Nswitch7_0n stage7 on0 load7_0 vss nmos_lvt l=20n nfin=4 m=1 $ half a unit
Nswitch7_0p stage7 bar0 load7_0 vdd pmos_lvt l=20n nfin=4 m=1 $ half a unit
Nload7_0 vss load7_0 vss vss nmos_lvt l=20n nfin=11 m=1 $ 11 fins, trimmed for the second wire of bit 0
Nhold7_0 load7_0 bar0 vss vss nmos_lvt l=20n nfin=1 m=1 $ half a unit's hold
Nswitch8_0n stage8 on0 load8_0 vss nmos_lvt l=20n nfin=4 m=1 $ half a unit
Nswitch8_0p stage8 bar0 load8_0 vdd pmos_lvt l=20n nfin=4 m=1 $ half a unit
Nload8_0 vss load8_0 vss vss nmos_lvt l=20n nfin=7 m=1 $ 7 fins, trimmed as on stage 7 and by four fifths
Nhold8_0 load8_0 bar0 vss vss nmos_lvt l=20n nfin=1 m=1 $ half a unit's hold

* bit 1
Nswitch5_1n stage5 on1 load5_1 vss nmos_lvt l=20n nfin=8 m=1 $ 8 fins keep the gate's time constant well inside the stage's edge
Nswitch5_1p stage5 bar1 load5_1 vdd pmos_lvt l=20n nfin=8 m=1 $ passes the high half of the swing
Nload5_1 vss load5_1 vss vss nmos_lvt l=20n nfin=30 m=1 $ 30 fins give the unit about 2 fF, a step near 2 ps at ss
Nhold5_1 load5_1 bar1 vss vss nmos_lvt l=20n nfin=2 m=1 $ grounds the capacitor while the unit is off
Nswitch6_1n stage6 on1 load6_1 vss nmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nswitch6_1p stage6 bar1 load6_1 vdd pmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nload6_1 vss load6_1 vss vss nmos_lvt l=20n nfin=30 m=1 $ same as a full unit
Nhold6_1 load6_1 bar1 vss vss nmos_lvt l=20n nfin=2 m=1 $ same as a full unit

* bit 2
Nswitch1_2n stage1 on2 load1_2 vss nmos_lvt l=20n nfin=8 m=1 $ 8 fins keep the gate's time constant well inside the stage's edge
Nswitch1_2p stage1 bar2 load1_2 vdd pmos_lvt l=20n nfin=8 m=1 $ passes the high half of the swing
Nload1_2 vss load1_2 vss vss nmos_lvt l=20n nfin=30 m=1 $ 30 fins give the unit about 2 fF, a step near 2 ps at ss
Nhold1_2 load1_2 bar2 vss vss nmos_lvt l=20n nfin=2 m=1 $ grounds the capacitor while the unit is off
Nswitch2_2n stage2 on2 load2_2 vss nmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nswitch2_2p stage2 bar2 load2_2 vdd pmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nload2_2 vss load2_2 vss vss nmos_lvt l=20n nfin=30 m=1 $ same as a full unit
Nhold2_2 load2_2 bar2 vss vss nmos_lvt l=20n nfin=2 m=1 $ same as a full unit
Nswitch3_2n stage3 on2 load3_2 vss nmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nswitch3_2p stage3 bar2 load3_2 vdd pmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nload3_2 vss load3_2 vss vss nmos_lvt l=20n nfin=30 m=1 $ same as a full unit
Nhold3_2 load3_2 bar2 vss vss nmos_lvt l=20n nfin=2 m=1 $ same as a full unit
Nswitch4_2n stage4 on2 load4_2 vss nmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nswitch4_2p stage4 bar2 load4_2 vdd pmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nload4_2 vss load4_2 vss vss nmos_lvt l=20n nfin=30 m=1 $ same as a full unit
Nhold4_2 load4_2 bar2 vss vss nmos_lvt l=20n nfin=2 m=1 $ same as a full unit

* bit 3
* The output inverter is lightly loaded, so its delay follows stage 8's edge more closely than a
* loaded stage follows its input, and a full unit on stage 8 added about a fifth more delay than
* elsewhere. Units on stage 8 are four fifths of a unit.
Nswitch1_3n stage1 on3 load1_3 vss nmos_lvt l=20n nfin=8 m=1 $ 8 fins keep the gate's time constant well inside the stage's edge
Nswitch1_3p stage1 bar3 load1_3 vdd pmos_lvt l=20n nfin=8 m=1 $ passes the high half of the swing
Nload1_3 vss load1_3 vss vss nmos_lvt l=20n nfin=30 m=1 $ 30 fins give the unit about 2 fF, a step near 2 ps at ss
Nhold1_3 load1_3 bar3 vss vss nmos_lvt l=20n nfin=2 m=1 $ grounds the capacitor while the unit is off
Nswitch2_3n stage2 on3 load2_3 vss nmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nswitch2_3p stage2 bar3 load2_3 vdd pmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nload2_3 vss load2_3 vss vss nmos_lvt l=20n nfin=30 m=1 $ same as a full unit
Nhold2_3 load2_3 bar3 vss vss nmos_lvt l=20n nfin=2 m=1 $ same as a full unit
Nswitch3_3n stage3 on3 load3_3 vss nmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nswitch3_3p stage3 bar3 load3_3 vdd pmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nload3_3 vss load3_3 vss vss nmos_lvt l=20n nfin=30 m=1 $ same as a full unit
Nhold3_3 load3_3 bar3 vss vss nmos_lvt l=20n nfin=2 m=1 $ same as a full unit
Nswitch4_3n stage4 on3 load4_3 vss nmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nswitch4_3p stage4 bar3 load4_3 vdd pmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nload4_3 vss load4_3 vss vss nmos_lvt l=20n nfin=30 m=1 $ same as a full unit
Nhold4_3 load4_3 bar3 vss vss nmos_lvt l=20n nfin=2 m=1 $ same as a full unit
Nswitch5_3n stage5 on3 load5_3 vss nmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nswitch5_3p stage5 bar3 load5_3 vdd pmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nload5_3 vss load5_3 vss vss nmos_lvt l=20n nfin=30 m=1 $ same as a full unit
Nhold5_3 load5_3 bar3 vss vss nmos_lvt l=20n nfin=2 m=1 $ same as a full unit
Nswitch6_3n stage6 on3 load6_3 vss nmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nswitch6_3p stage6 bar3 load6_3 vdd pmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nload6_3 vss load6_3 vss vss nmos_lvt l=20n nfin=30 m=1 $ same as a full unit
Nhold6_3 load6_3 bar3 vss vss nmos_lvt l=20n nfin=2 m=1 $ same as a full unit
Nswitch7_3n stage7 on3 load7_3 vss nmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nswitch7_3p stage7 bar3 load7_3 vdd pmos_lvt l=20n nfin=8 m=1 $ same as a full unit
Nload7_3 vss load7_3 vss vss nmos_lvt l=20n nfin=30 m=1 $ same as a full unit
Nhold7_3 load7_3 bar3 vss vss nmos_lvt l=20n nfin=2 m=1 $ same as a full unit
Nswitch8_3n stage8 on3 load8_3 vss nmos_lvt l=20n nfin=7 m=1 $ 7 fins, four fifths of a unit on the last stage
Nswitch8_3p stage8 bar3 load8_3 vdd pmos_lvt l=20n nfin=7 m=1 $ four fifths of a unit
Nload8_3 vss load8_3 vss vss nmos_lvt l=20n nfin=24 m=1 $ four fifths of a unit
Nhold8_3 load8_3 bar3 vss vss nmos_lvt l=20n nfin=2 m=1 $ same as a full unit

* bit 4
Nswitch1_4n stage1 on4 load1_4 vss nmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nswitch1_4p stage1 bar4 load1_4 vdd pmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nload1_4 vss load1_4 vss vss nmos_lvt l=20n nfin=30 m=2 $ same as a full unit
Nhold1_4 load1_4 bar4 vss vss nmos_lvt l=20n nfin=2 m=2 $ same as a full unit
Nswitch2_4n stage2 on4 load2_4 vss nmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nswitch2_4p stage2 bar4 load2_4 vdd pmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nload2_4 vss load2_4 vss vss nmos_lvt l=20n nfin=30 m=2 $ same as a full unit
Nhold2_4 load2_4 bar4 vss vss nmos_lvt l=20n nfin=2 m=2 $ same as a full unit
Nswitch3_4n stage3 on4 load3_4 vss nmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nswitch3_4p stage3 bar4 load3_4 vdd pmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nload3_4 vss load3_4 vss vss nmos_lvt l=20n nfin=30 m=2 $ same as a full unit
Nhold3_4 load3_4 bar4 vss vss nmos_lvt l=20n nfin=2 m=2 $ same as a full unit
Nswitch4_4n stage4 on4 load4_4 vss nmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nswitch4_4p stage4 bar4 load4_4 vdd pmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nload4_4 vss load4_4 vss vss nmos_lvt l=20n nfin=30 m=2 $ same as a full unit
Nhold4_4 load4_4 bar4 vss vss nmos_lvt l=20n nfin=2 m=2 $ same as a full unit
Nswitch5_4n stage5 on4 load5_4 vss nmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nswitch5_4p stage5 bar4 load5_4 vdd pmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nload5_4 vss load5_4 vss vss nmos_lvt l=20n nfin=30 m=2 $ same as a full unit
Nhold5_4 load5_4 bar4 vss vss nmos_lvt l=20n nfin=2 m=2 $ same as a full unit
Nswitch6_4n stage6 on4 load6_4 vss nmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nswitch6_4p stage6 bar4 load6_4 vdd pmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nload6_4 vss load6_4 vss vss nmos_lvt l=20n nfin=30 m=2 $ same as a full unit
Nhold6_4 load6_4 bar4 vss vss nmos_lvt l=20n nfin=2 m=2 $ same as a full unit
Nswitch7_4n stage7 on4 load7_4 vss nmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nswitch7_4p stage7 bar4 load7_4 vdd pmos_lvt l=20n nfin=8 m=2 $ same as a full unit
Nload7_4 vss load7_4 vss vss nmos_lvt l=20n nfin=30 m=2 $ same as a full unit
Nhold7_4 load7_4 bar4 vss vss nmos_lvt l=20n nfin=2 m=2 $ same as a full unit
Nswitch8_4n stage8 on4 load8_4 vss nmos_lvt l=20n nfin=7 m=2 $ same as bit 3 on stage 8
Nswitch8_4p stage8 bar4 load8_4 vdd pmos_lvt l=20n nfin=7 m=2 $ same as bit 3 on stage 8
Nload8_4 vss load8_4 vss vss nmos_lvt l=20n nfin=24 m=2 $ same as bit 3 on stage 8
Nhold8_4 load8_4 bar4 vss vss nmos_lvt l=20n nfin=2 m=2 $ same as bit 3 on stage 8

* bit 5
Nswitch1_5n stage1 on5 load1_5 vss nmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nswitch1_5p stage1 bar5 load1_5 vdd pmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nload1_5 vss load1_5 vss vss nmos_lvt l=20n nfin=30 m=4 $ same as a full unit
Nhold1_5 load1_5 bar5 vss vss nmos_lvt l=20n nfin=2 m=4 $ same as a full unit
Nswitch2_5n stage2 on5 load2_5 vss nmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nswitch2_5p stage2 bar5 load2_5 vdd pmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nload2_5 vss load2_5 vss vss nmos_lvt l=20n nfin=30 m=4 $ same as a full unit
Nhold2_5 load2_5 bar5 vss vss nmos_lvt l=20n nfin=2 m=4 $ same as a full unit
Nswitch3_5n stage3 on5 load3_5 vss nmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nswitch3_5p stage3 bar5 load3_5 vdd pmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nload3_5 vss load3_5 vss vss nmos_lvt l=20n nfin=30 m=4 $ same as a full unit
Nhold3_5 load3_5 bar5 vss vss nmos_lvt l=20n nfin=2 m=4 $ same as a full unit
Nswitch4_5n stage4 on5 load4_5 vss nmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nswitch4_5p stage4 bar5 load4_5 vdd pmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nload4_5 vss load4_5 vss vss nmos_lvt l=20n nfin=30 m=4 $ same as a full unit
Nhold4_5 load4_5 bar5 vss vss nmos_lvt l=20n nfin=2 m=4 $ same as a full unit
Nswitch5_5n stage5 on5 load5_5 vss nmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nswitch5_5p stage5 bar5 load5_5 vdd pmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nload5_5 vss load5_5 vss vss nmos_lvt l=20n nfin=30 m=4 $ same as a full unit
Nhold5_5 load5_5 bar5 vss vss nmos_lvt l=20n nfin=2 m=4 $ same as a full unit
Nswitch6_5n stage6 on5 load6_5 vss nmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nswitch6_5p stage6 bar5 load6_5 vdd pmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nload6_5 vss load6_5 vss vss nmos_lvt l=20n nfin=30 m=4 $ same as a full unit
Nhold6_5 load6_5 bar5 vss vss nmos_lvt l=20n nfin=2 m=4 $ same as a full unit
Nswitch7_5n stage7 on5 load7_5 vss nmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nswitch7_5p stage7 bar5 load7_5 vdd pmos_lvt l=20n nfin=8 m=4 $ same as a full unit
Nload7_5 vss load7_5 vss vss nmos_lvt l=20n nfin=30 m=4 $ same as a full unit
Nhold7_5 load7_5 bar5 vss vss nmos_lvt l=20n nfin=2 m=4 $ same as a full unit
Nswitch8_5n stage8 on5 load8_5 vss nmos_lvt l=20n nfin=7 m=4 $ same as bit 3 on stage 8
Nswitch8_5p stage8 bar5 load8_5 vdd pmos_lvt l=20n nfin=7 m=4 $ same as bit 3 on stage 8
Nload8_5 vss load8_5 vss vss nmos_lvt l=20n nfin=24 m=4 $ same as bit 3 on stage 8
Nhold8_5 load8_5 bar5 vss vss nmos_lvt l=20n nfin=2 m=4 $ same as bit 3 on stage 8

* wire loads
* Every unit has its own load net, so a group at m = 2 or 4 carries two or four wires.
Cbias bias vss {0.15f*wscale}
Ctail_t tail_t vss {0.15f*wscale}
Ctail_c tail_c vss {0.15f*wscale}
Cmirror_t mirror_t vss {0.15f*wscale}
Cmirror_c mirror_c vss {0.15f*wscale}
Camp_t amp_t vss {0.15f*wscale}
Camp_c amp_c vss {0.15f*wscale}
Cmid_t mid_t vss {0.15f*wscale}
Cmid_c mid_c vss {0.15f*wscale}
Cdummy dummy vss {0.15f*wscale}
Cbar0 bar0 vss {0.15f*wscale}
Cbar1 bar1 vss {0.15f*wscale}
Cbar2 bar2 vss {0.15f*wscale}
Cbar3 bar3 vss {0.15f*wscale}
Cbar4 bar4 vss {0.15f*wscale}
Cbar5 bar5 vss {0.15f*wscale}
Con0 on0 vss {0.15f*wscale}
Con1 on1 vss {0.15f*wscale}
Con2 on2 vss {0.15f*wscale}
Con3 on3 vss {0.15f*wscale}
Con4 on4 vss {0.15f*wscale}
Con5 on5 vss {0.15f*wscale}
Cstage1 stage1 vss {0.15f*wscale}
Cstage2 stage2 vss {0.15f*wscale}
Cstage3 stage3 vss {0.15f*wscale}
Cstage4 stage4 vss {0.15f*wscale}
Cstage5 stage5 vss {0.15f*wscale}
Cstage6 stage6 vss {0.15f*wscale}
Cstage7 stage7 vss {0.15f*wscale}
Cstage8 stage8 vss {0.15f*wscale}
Cout out vss {0.15f*wscale}
Cload7_0 load7_0 vss {0.15f*wscale}
Cload8_0 load8_0 vss {0.15f*wscale}
Cload5_1 load5_1 vss {0.15f*wscale}
Cload6_1 load6_1 vss {0.15f*wscale}
Cload1_2 load1_2 vss {0.15f*wscale}
Cload2_2 load2_2 vss {0.15f*wscale}
Cload3_2 load3_2 vss {0.15f*wscale}
Cload4_2 load4_2 vss {0.15f*wscale}
Cload1_3 load1_3 vss {0.15f*wscale}
Cload2_3 load2_3 vss {0.15f*wscale}
Cload3_3 load3_3 vss {0.15f*wscale}
Cload4_3 load4_3 vss {0.15f*wscale}
Cload5_3 load5_3 vss {0.15f*wscale}
Cload6_3 load6_3 vss {0.15f*wscale}
Cload7_3 load7_3 vss {0.15f*wscale}
Cload8_3 load8_3 vss {0.15f*wscale}
Cload1_4 load1_4 vss {2*0.15f*wscale}
Cload2_4 load2_4 vss {2*0.15f*wscale}
Cload3_4 load3_4 vss {2*0.15f*wscale}
Cload4_4 load4_4 vss {2*0.15f*wscale}
Cload5_4 load5_4 vss {2*0.15f*wscale}
Cload6_4 load6_4 vss {2*0.15f*wscale}
Cload7_4 load7_4 vss {2*0.15f*wscale}
Cload8_4 load8_4 vss {2*0.15f*wscale}
Cload1_5 load1_5 vss {4*0.15f*wscale}
Cload2_5 load2_5 vss {4*0.15f*wscale}
Cload3_5 load3_5 vss {4*0.15f*wscale}
Cload4_5 load4_5 vss {4*0.15f*wscale}
Cload5_5 load5_5 vss {4*0.15f*wscale}
Cload6_5 load6_5 vss {4*0.15f*wscale}
Cload7_5 load7_5 vss {4*0.15f*wscale}
Cload8_5 load8_5 vss {4*0.15f*wscale}
.ends bq_rx_dly
