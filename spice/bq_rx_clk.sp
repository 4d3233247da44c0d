* Strobe clock buffers
.subckt bq_rx_clk in ck ckb vdd vss

* phase split
* The always-on transmission gate matches the complement's inverter, so both phases leave the split
* together, and the keepers pull in what is left of the skew.
Npass_n true1 vdd in vss nmos_lvt l=20n nfin=3 $ on-resistance near the split inverter's
Npass_p true1 vss in vdd pmos_lvt l=20n nfin=3 $ passes the high half of the swing
Nsplit_p comp1 in vdd vdd pmos_lvt l=20n nfin=3 $ as strong as the transmission gate
Nsplit_n comp1 in vss vss nmos_lvt l=20n nfin=3 $ balanced with the pull-up
Nkeep1_tp true1 comp1 vdd vdd pmos_lvt l=20n nfin=1 $ a third of the split stage, aligns without latching
Nkeep1_tn true1 comp1 vss vss nmos_lvt l=20n nfin=1 $ same strength as the keeper pull-up
Nkeep1_cp comp1 true1 vdd vdd pmos_lvt l=20n nfin=1 $ same as the true keeper
Nkeep1_cn comp1 true1 vss vss nmos_lvt l=20n nfin=1 $ same as the true keeper

* predrivers
Npre_tp true2 true1 vdd vdd pmos_lvt l=20n nfin=10 $ a fourth of the driver's gate
Npre_tn true2 true1 vss vss nmos_lvt l=20n nfin=10 $ balanced with the pull-up
Npre_cp comp2 comp1 vdd vdd pmos_lvt l=20n nfin=10 $ same as the true side
Npre_cn comp2 comp1 vss vss nmos_lvt l=20n nfin=10 $ same as the true side
Nkeep2_tp true2 comp2 vdd vdd pmos_lvt l=20n nfin=3 $ a third of the predriver
Nkeep2_tn true2 comp2 vss vss nmos_lvt l=20n nfin=3 $ same strength as the keeper pull-up
Nkeep2_cp comp2 true2 vdd vdd pmos_lvt l=20n nfin=3 $ same as the true keeper
Nkeep2_cn comp2 true2 vss vss nmos_lvt l=20n nfin=3 $ same as the true keeper

* drivers
* Eight slicer clock inputs of 24 fins each on every phase.
Ndrive_tp ck true2 vdd vdd pmos_lvt l=20n nfin=40 $ a fanout near 2.4 onto 192 fins, for edges of about 10 ps
Ndrive_tn ck true2 vss vss nmos_lvt l=20n nfin=40 $ balanced with the pull-up
Ndrive_cp ckb comp2 vdd vdd pmos_lvt l=20n nfin=40 $ same as ck
Ndrive_cn ckb comp2 vss vss nmos_lvt l=20n nfin=40 $ same as ck

* wire loads
Ctrue1 true1 vss {0.15f*wscale}
Ccomp1 comp1 vss {0.15f*wscale}
Ctrue2 true2 vss {0.15f*wscale}
Ccomp2 comp2 vss {0.15f*wscale}
Cck ck vss {0.15f*wscale}
Cckb ckb vss {0.15f*wscale}
.ends bq_rx_clk
