* Strobe delay line
.subckt bq_rx_dly inp inn code0 code1 code2 code3 code4 out vdd vss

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
Nfirst_tp mid_t amp_t vdd vdd pmos_lvt l=20n nfin=3 $ switching threshold near the comparator's output middle
Nfirst_tn mid_t amp_t vss vss nmos_lvt l=20n nfin=3 $ balanced with the pull-up
Nfirst_cp mid_c amp_c vdd vdd pmos_lvt l=20n nfin=3 $ same as the true side
Nfirst_cn mid_c amp_c vss vss nmos_lvt l=20n nfin=3 $ same as the true side
Nkeep_tp mid_t mid_c vdd vdd pmos_lvt l=20n nfin=1 $ a third of the first inverter, aligns without latching
Nkeep_tn mid_t mid_c vss vss nmos_lvt l=20n nfin=1 $ same strength as the keeper pull-up
Nkeep_cp mid_c mid_t vdd vdd pmos_lvt l=20n nfin=1 $ same as the true keeper
Nkeep_cn mid_c mid_t vss vss nmos_lvt l=20n nfin=1 $ same as the true keeper
Ndummy_p dummy mid_c vdd vdd pmos_lvt l=20n nfin=10 $ loads mid_c as the first loaded stage loads mid_t
Ndummy_n dummy mid_c vss vss nmos_lvt l=20n nfin=10 $ loads mid_c as the first loaded stage loads mid_t

* code buffers
Ncode_b0p bar0 code0 vdd vdd pmos_lvt l=20n nfin=1 $ isolates the logic's code line from the switch gates
Ncode_b0n bar0 code0 vss vss nmos_lvt l=20n nfin=1 $ isolates the logic's code line from the switch gates
Ncode_t0p on0 bar0 vdd vdd pmos_lvt l=20n nfin=1 $ true gate drive of bit 0
Ncode_t0n on0 bar0 vss vss nmos_lvt l=20n nfin=1 $ true gate drive of bit 0
Ncode_b1p bar1 code1 vdd vdd pmos_lvt l=20n nfin=1 $ isolates the logic's code line from the switch gates
Ncode_b1n bar1 code1 vss vss nmos_lvt l=20n nfin=1 $ isolates the logic's code line from the switch gates
Ncode_t1p on1 bar1 vdd vdd pmos_lvt l=20n nfin=1 $ true gate drive of bit 1
Ncode_t1n on1 bar1 vss vss nmos_lvt l=20n nfin=1 $ true gate drive of bit 1
Ncode_b2p bar2 code2 vdd vdd pmos_lvt l=20n nfin=1 $ isolates the logic's code line from the switch gates
Ncode_b2n bar2 code2 vss vss nmos_lvt l=20n nfin=1 $ isolates the logic's code line from the switch gates
Ncode_t2p on2 bar2 vdd vdd pmos_lvt l=20n nfin=1 $ true gate drive of bit 2
Ncode_t2n on2 bar2 vss vss nmos_lvt l=20n nfin=1 $ true gate drive of bit 2
Ncode_b3p bar3 code3 vdd vdd pmos_lvt l=20n nfin=1 $ isolates the logic's code line from the switch gates
Ncode_b3n bar3 code3 vss vss nmos_lvt l=20n nfin=1 $ isolates the logic's code line from the switch gates
Ncode_t3p on3 bar3 vdd vdd pmos_lvt l=20n nfin=1 $ true gate drive of bit 3
Ncode_t3n on3 bar3 vss vss nmos_lvt l=20n nfin=1 $ true gate drive of bit 3
Ncode_b4p bar4 code4 vdd vdd pmos_lvt l=20n nfin=1 $ isolates the logic's code line from the switch gates
Ncode_b4n bar4 code4 vss vss nmos_lvt l=20n nfin=1 $ isolates the logic's code line from the switch gates
Ncode_t4p on4 bar4 vdd vdd pmos_lvt l=20n nfin=1 $ true gate drive of bit 4
Ncode_t4n on4 bar4 vss vss nmos_lvt l=20n nfin=1 $ true gate drive of bit 4

* loaded inverter chain
* Four equal stages, so each strobe edge sees two rising and two falling loaded nodes.
Nstage1p stage1 mid_t vdd vdd pmos_lvt l=20n nfin=10 $ with the unit load, sets a step of about 2.2 ps at ss
Nstage1n stage1 mid_t vss vss nmos_lvt l=20n nfin=10 $ balanced with the pull-up
Nstage2p stage2 stage1 vdd vdd pmos_lvt l=20n nfin=10 $ with the unit load, sets a step of about 2.2 ps at ss
Nstage2n stage2 stage1 vss vss nmos_lvt l=20n nfin=10 $ balanced with the pull-up
Nstage3p stage3 stage2 vdd vdd pmos_lvt l=20n nfin=10 $ with the unit load, sets a step of about 2.2 ps at ss
Nstage3n stage3 stage2 vss vss nmos_lvt l=20n nfin=10 $ balanced with the pull-up
Nstage4p stage4 stage3 vdd vdd pmos_lvt l=20n nfin=10 $ with the unit load, sets a step of about 2.2 ps at ss
Nstage4n stage4 stage3 vss vss nmos_lvt l=20n nfin=10 $ balanced with the pull-up
Nout_p out stage4 vdd vdd pmos_lvt l=20n nfin=4 $ restores the edge for the clock buffers
Nout_n out stage4 vss vss nmos_lvt l=20n nfin=4 $ balanced with the pull-up

* switched loads on stage1
* A load of 2^k units per bit, each unit a transmission gate onto a one-fin gate capacitor, and
* a hold device that grounds the capacitor while the transmission gate is off.
Nswitch1_0n stage1 on0 load1_0 vss nmos_lvt l=20n nfin=1 m=1 $ one unit, the least significant step
Nswitch1_0p stage1 bar0 load1_0 vdd pmos_lvt l=20n nfin=1 m=1 $ passes the high half of the swing
Nload1_0 vss load1_0 vss vss nmos_lvt l=20n nfin=1 m=1 $ unit capacitor
Nhold1_0 load1_0 bar0 vss vss nmos_lvt l=20n nfin=1 m=1 $ keeps the capacitor at ground while its gate is off
Nswitch1_1n stage1 on1 load1_1 vss nmos_lvt l=20n nfin=1 m=2 $ 2 units, binary weight of bit 1
Nswitch1_1p stage1 bar1 load1_1 vdd pmos_lvt l=20n nfin=1 m=2 $ passes the high half of the swing
Nload1_1 vss load1_1 vss vss nmos_lvt l=20n nfin=1 m=2 $ unit capacitor
Nhold1_1 load1_1 bar1 vss vss nmos_lvt l=20n nfin=1 m=2 $ keeps the capacitor at ground while its gate is off
Nswitch1_2n stage1 on2 load1_2 vss nmos_lvt l=20n nfin=1 m=4 $ 4 units, binary weight of bit 2
Nswitch1_2p stage1 bar2 load1_2 vdd pmos_lvt l=20n nfin=1 m=4 $ passes the high half of the swing
Nload1_2 vss load1_2 vss vss nmos_lvt l=20n nfin=1 m=4 $ unit capacitor
Nhold1_2 load1_2 bar2 vss vss nmos_lvt l=20n nfin=1 m=4 $ keeps the capacitor at ground while its gate is off
Nswitch1_3n stage1 on3 load1_3 vss nmos_lvt l=20n nfin=1 m=8 $ 8 units, binary weight of bit 3
Nswitch1_3p stage1 bar3 load1_3 vdd pmos_lvt l=20n nfin=1 m=8 $ passes the high half of the swing
Nload1_3 vss load1_3 vss vss nmos_lvt l=20n nfin=1 m=8 $ unit capacitor
Nhold1_3 load1_3 bar3 vss vss nmos_lvt l=20n nfin=1 m=8 $ keeps the capacitor at ground while its gate is off
Nswitch1_4n stage1 on4 load1_4 vss nmos_lvt l=20n nfin=1 m=16 $ 16 units, binary weight of bit 4
Nswitch1_4p stage1 bar4 load1_4 vdd pmos_lvt l=20n nfin=1 m=16 $ passes the high half of the swing
Nload1_4 vss load1_4 vss vss nmos_lvt l=20n nfin=1 m=16 $ unit capacitor
Nhold1_4 load1_4 bar4 vss vss nmos_lvt l=20n nfin=1 m=16 $ keeps the capacitor at ground while its gate is off

* switched loads on stage2
* A load of 2^k units per bit, each unit a transmission gate onto a one-fin gate capacitor, and
Nswitch2_0n stage2 on0 load2_0 vss nmos_lvt l=20n nfin=1 m=1 $ one unit, the least significant step
Nswitch2_0p stage2 bar0 load2_0 vdd pmos_lvt l=20n nfin=1 m=1 $ passes the high half of the swing
Nload2_0 vss load2_0 vss vss nmos_lvt l=20n nfin=1 m=1 $ unit capacitor
Nhold2_0 load2_0 bar0 vss vss nmos_lvt l=20n nfin=1 m=1 $ keeps the capacitor at ground while its gate is off
Nswitch2_1n stage2 on1 load2_1 vss nmos_lvt l=20n nfin=1 m=2 $ 2 units, binary weight of bit 1
Nswitch2_1p stage2 bar1 load2_1 vdd pmos_lvt l=20n nfin=1 m=2 $ passes the high half of the swing
Nload2_1 vss load2_1 vss vss nmos_lvt l=20n nfin=1 m=2 $ unit capacitor
Nhold2_1 load2_1 bar1 vss vss nmos_lvt l=20n nfin=1 m=2 $ keeps the capacitor at ground while its gate is off
Nswitch2_2n stage2 on2 load2_2 vss nmos_lvt l=20n nfin=1 m=4 $ 4 units, binary weight of bit 2
Nswitch2_2p stage2 bar2 load2_2 vdd pmos_lvt l=20n nfin=1 m=4 $ passes the high half of the swing
Nload2_2 vss load2_2 vss vss nmos_lvt l=20n nfin=1 m=4 $ unit capacitor
Nhold2_2 load2_2 bar2 vss vss nmos_lvt l=20n nfin=1 m=4 $ keeps the capacitor at ground while its gate is off
Nswitch2_3n stage2 on3 load2_3 vss nmos_lvt l=20n nfin=1 m=8 $ 8 units, binary weight of bit 3
Nswitch2_3p stage2 bar3 load2_3 vdd pmos_lvt l=20n nfin=1 m=8 $ passes the high half of the swing
Nload2_3 vss load2_3 vss vss nmos_lvt l=20n nfin=1 m=8 $ unit capacitor
Nhold2_3 load2_3 bar3 vss vss nmos_lvt l=20n nfin=1 m=8 $ keeps the capacitor at ground while its gate is off
Nswitch2_4n stage2 on4 load2_4 vss nmos_lvt l=20n nfin=1 m=16 $ 16 units, binary weight of bit 4
Nswitch2_4p stage2 bar4 load2_4 vdd pmos_lvt l=20n nfin=1 m=16 $ passes the high half of the swing
Nload2_4 vss load2_4 vss vss nmos_lvt l=20n nfin=1 m=16 $ unit capacitor
Nhold2_4 load2_4 bar4 vss vss nmos_lvt l=20n nfin=1 m=16 $ keeps the capacitor at ground while its gate is off

* switched loads on stage3
* A load of 2^k units per bit, each unit a transmission gate onto a one-fin gate capacitor, and
Nswitch3_0n stage3 on0 load3_0 vss nmos_lvt l=20n nfin=1 m=1 $ one unit, the least significant step
Nswitch3_0p stage3 bar0 load3_0 vdd pmos_lvt l=20n nfin=1 m=1 $ passes the high half of the swing
Nload3_0 vss load3_0 vss vss nmos_lvt l=20n nfin=1 m=1 $ unit capacitor
Nhold3_0 load3_0 bar0 vss vss nmos_lvt l=20n nfin=1 m=1 $ keeps the capacitor at ground while its gate is off
Nswitch3_1n stage3 on1 load3_1 vss nmos_lvt l=20n nfin=1 m=2 $ 2 units, binary weight of bit 1
Nswitch3_1p stage3 bar1 load3_1 vdd pmos_lvt l=20n nfin=1 m=2 $ passes the high half of the swing
Nload3_1 vss load3_1 vss vss nmos_lvt l=20n nfin=1 m=2 $ unit capacitor
Nhold3_1 load3_1 bar1 vss vss nmos_lvt l=20n nfin=1 m=2 $ keeps the capacitor at ground while its gate is off
Nswitch3_2n stage3 on2 load3_2 vss nmos_lvt l=20n nfin=1 m=4 $ 4 units, binary weight of bit 2
Nswitch3_2p stage3 bar2 load3_2 vdd pmos_lvt l=20n nfin=1 m=4 $ passes the high half of the swing
Nload3_2 vss load3_2 vss vss nmos_lvt l=20n nfin=1 m=4 $ unit capacitor
Nhold3_2 load3_2 bar2 vss vss nmos_lvt l=20n nfin=1 m=4 $ keeps the capacitor at ground while its gate is off
Nswitch3_3n stage3 on3 load3_3 vss nmos_lvt l=20n nfin=1 m=8 $ 8 units, binary weight of bit 3
Nswitch3_3p stage3 bar3 load3_3 vdd pmos_lvt l=20n nfin=1 m=8 $ passes the high half of the swing
Nload3_3 vss load3_3 vss vss nmos_lvt l=20n nfin=1 m=8 $ unit capacitor
Nhold3_3 load3_3 bar3 vss vss nmos_lvt l=20n nfin=1 m=8 $ keeps the capacitor at ground while its gate is off
Nswitch3_4n stage3 on4 load3_4 vss nmos_lvt l=20n nfin=1 m=16 $ 16 units, binary weight of bit 4
Nswitch3_4p stage3 bar4 load3_4 vdd pmos_lvt l=20n nfin=1 m=16 $ passes the high half of the swing
Nload3_4 vss load3_4 vss vss nmos_lvt l=20n nfin=1 m=16 $ unit capacitor
Nhold3_4 load3_4 bar4 vss vss nmos_lvt l=20n nfin=1 m=16 $ keeps the capacitor at ground while its gate is off

* switched loads on stage4
* A load of 2^k units per bit, each unit a transmission gate onto a one-fin gate capacitor, and
Nswitch4_0n stage4 on0 load4_0 vss nmos_lvt l=20n nfin=1 m=1 $ one unit, the least significant step
Nswitch4_0p stage4 bar0 load4_0 vdd pmos_lvt l=20n nfin=1 m=1 $ passes the high half of the swing
Nload4_0 vss load4_0 vss vss nmos_lvt l=20n nfin=1 m=1 $ unit capacitor
Nhold4_0 load4_0 bar0 vss vss nmos_lvt l=20n nfin=1 m=1 $ keeps the capacitor at ground while its gate is off
Nswitch4_1n stage4 on1 load4_1 vss nmos_lvt l=20n nfin=1 m=2 $ 2 units, binary weight of bit 1
Nswitch4_1p stage4 bar1 load4_1 vdd pmos_lvt l=20n nfin=1 m=2 $ passes the high half of the swing
Nload4_1 vss load4_1 vss vss nmos_lvt l=20n nfin=1 m=2 $ unit capacitor
Nhold4_1 load4_1 bar1 vss vss nmos_lvt l=20n nfin=1 m=2 $ keeps the capacitor at ground while its gate is off
Nswitch4_2n stage4 on2 load4_2 vss nmos_lvt l=20n nfin=1 m=4 $ 4 units, binary weight of bit 2
Nswitch4_2p stage4 bar2 load4_2 vdd pmos_lvt l=20n nfin=1 m=4 $ passes the high half of the swing
Nload4_2 vss load4_2 vss vss nmos_lvt l=20n nfin=1 m=4 $ unit capacitor
Nhold4_2 load4_2 bar2 vss vss nmos_lvt l=20n nfin=1 m=4 $ keeps the capacitor at ground while its gate is off
Nswitch4_3n stage4 on3 load4_3 vss nmos_lvt l=20n nfin=1 m=8 $ 8 units, binary weight of bit 3
Nswitch4_3p stage4 bar3 load4_3 vdd pmos_lvt l=20n nfin=1 m=8 $ passes the high half of the swing
Nload4_3 vss load4_3 vss vss nmos_lvt l=20n nfin=1 m=8 $ unit capacitor
Nhold4_3 load4_3 bar3 vss vss nmos_lvt l=20n nfin=1 m=8 $ keeps the capacitor at ground while its gate is off
Nswitch4_4n stage4 on4 load4_4 vss nmos_lvt l=20n nfin=1 m=16 $ 16 units, binary weight of bit 4
Nswitch4_4p stage4 bar4 load4_4 vdd pmos_lvt l=20n nfin=1 m=16 $ passes the high half of the swing
Nload4_4 vss load4_4 vss vss nmos_lvt l=20n nfin=1 m=16 $ unit capacitor
Nhold4_4 load4_4 bar4 vss vss nmos_lvt l=20n nfin=1 m=16 $ keeps the capacitor at ground while its gate is off

* wire loads
* A bit's load net runs past all its units, so its wire grows with its weight and the weights stay
* binary.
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
Con0 on0 vss {0.15f*wscale}
Con1 on1 vss {0.15f*wscale}
Con2 on2 vss {0.15f*wscale}
Con3 on3 vss {0.15f*wscale}
Con4 on4 vss {0.15f*wscale}
Cstage1 stage1 vss {0.15f*wscale}
Cstage2 stage2 vss {0.15f*wscale}
Cstage3 stage3 vss {0.15f*wscale}
Cstage4 stage4 vss {0.15f*wscale}
Cout out vss {0.15f*wscale}
Cload1_0 load1_0 vss {0.15f*wscale}
Cload1_1 load1_1 vss {2*0.15f*wscale}
Cload1_2 load1_2 vss {4*0.15f*wscale}
Cload1_3 load1_3 vss {8*0.15f*wscale}
Cload1_4 load1_4 vss {16*0.15f*wscale}
Cload2_0 load2_0 vss {0.15f*wscale}
Cload2_1 load2_1 vss {2*0.15f*wscale}
Cload2_2 load2_2 vss {4*0.15f*wscale}
Cload2_3 load2_3 vss {8*0.15f*wscale}
Cload2_4 load2_4 vss {16*0.15f*wscale}
Cload3_0 load3_0 vss {0.15f*wscale}
Cload3_1 load3_1 vss {2*0.15f*wscale}
Cload3_2 load3_2 vss {4*0.15f*wscale}
Cload3_3 load3_3 vss {8*0.15f*wscale}
Cload3_4 load3_4 vss {16*0.15f*wscale}
Cload4_0 load4_0 vss {0.15f*wscale}
Cload4_1 load4_1 vss {2*0.15f*wscale}
Cload4_2 load4_2 vss {4*0.15f*wscale}
Cload4_3 load4_3 vss {8*0.15f*wscale}
Cload4_4 load4_4 vss {16*0.15f*wscale}
.ends bq_rx_dly
