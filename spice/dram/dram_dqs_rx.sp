* DRAM strobe receiver
.subckt dram_dqs_rx dqs_t dqs_c ck ckb vdd vss

* tail bias
Nbias_p bias vss vdd vdd pmos_lvt l=20n nfin=1 $ one always-on fin against the diode gives about 20 uA of reference current
Nbias_n bias bias vss vss nmos_lvt l=20n nfin=1 $ diode for the tail mirrors

* true amplifier
Ntail_t tail_t bias vss vss nmos_lvt l=20n nfin=2 $ twice the reference, so the tail current ignores the input common mode
Nin_tp mirror_t dqs_t tail_t vss nmos_lvt l=20n nfin=4 $ about 5 uA a fin keeps the pair in saturation up to a 0.6 V common mode
Nin_tn amp_t dqs_c tail_t vss nmos_lvt l=20n nfin=4 $ matches its partner
Nmirror_td mirror_t mirror_t vdd vdd pmos_lvt l=20n nfin=6 $ low current density puts mirror_t near the first inverter threshold
Nmirror_to amp_t mirror_t vdd vdd pmos_lvt l=20n nfin=6 $ equal to the diode for a 1:1 mirror

* complement amplifier
Ntail_c tail_c bias vss vss nmos_lvt l=20n nfin=2 $ same as the true tail
Nin_cp mirror_c dqs_c tail_c vss nmos_lvt l=20n nfin=4 $ same as the true pair
Nin_cn amp_c dqs_t tail_c vss nmos_lvt l=20n nfin=4 $ same as the true pair
Nmirror_cd mirror_c mirror_c vdd vdd pmos_lvt l=20n nfin=6 $ same as the true mirror
Nmirror_co amp_c mirror_c vdd vdd pmos_lvt l=20n nfin=6 $ same as the true mirror

* first inverters
Nbuf_tp mid_t amp_t vdd vdd pmos_lvt l=20n nfin=4 $ ratio to the pull-down trims the ck duty cycle toward 50%
Nbuf_tn mid_t amp_t vss vss nmos_lvt l=20n nfin=3 $ threshold near the amplifier balance point
Nbuf_cp mid_c amp_c vdd vdd pmos_lvt l=20n nfin=4 $ same as the true side
Nbuf_cn mid_c amp_c vss vss nmos_lvt l=20n nfin=3 $ same as the true side

* cross-coupled keepers
Nkeep_tp mid_t mid_c vdd vdd pmos_lvt l=20n nfin=2 $ half the first inverter, aligns ck with ckb without latching on a 100 mV input
Nkeep_tn mid_t mid_c vss vss nmos_lvt l=20n nfin=2 $ same strength as the keeper pull-up
Nkeep_cp mid_c mid_t vdd vdd pmos_lvt l=20n nfin=2 $ same as the true keeper
Nkeep_cn mid_c mid_t vss vss nmos_lvt l=20n nfin=2 $ same as the true keeper

* output drivers
Nout_tp ck mid_t vdd vdd pmos_lvt l=20n nfin=4 $ sized for one slicer clock load
Nout_tn ck mid_t vss vss nmos_lvt l=20n nfin=4 $ matches the pull-up
Nout_cp ckb mid_c vdd vdd pmos_lvt l=20n nfin=4 $ same as ck
Nout_cn ckb mid_c vss vss nmos_lvt l=20n nfin=4 $ same as ck

* wire loads
Cbias bias vss {0.15f*wscale}
Ctail_t tail_t vss {0.15f*wscale}
Ctail_c tail_c vss {0.15f*wscale}
Cmirror_t mirror_t vss {0.15f*wscale}
Cmirror_c mirror_c vss {0.15f*wscale}
Camp_t amp_t vss {0.15f*wscale}
Camp_c amp_c vss {0.15f*wscale}
Cmid_t mid_t vss {0.15f*wscale}
Cmid_c mid_c vss {0.15f*wscale}
Cck ck vss {0.15f*wscale}
Cckb ckb vss {0.15f*wscale}
.ends dram_dqs_rx
