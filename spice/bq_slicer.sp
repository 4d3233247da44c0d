* StrongARM slicer
.subckt bq_slicer inp inn clk q qb vdd vss

* clocked tail
Ntail tail clk vss vss nmos_lvt l=20n nfin=6 $ wider than the pair so the outputs leave vdd early in evaluation

* input pair
Nin_p node_p inp tail vss nmos_lvt l=20n nfin=4 $ gm against the 1 mV resolution target at a 0.525 V common mode
Nin_n node_n inn tail vss nmos_lvt l=20n nfin=4 $ matches its partner

* cross-coupled pair
Ncross_np out_n out_p node_p vss nmos_lvt l=20n nfin=3 $ regeneration gm
Ncross_nn out_p out_n node_n vss nmos_lvt l=20n nfin=3 $ matches its partner
Ncross_pp out_n out_p vdd vdd pmos_lvt l=20n nfin=2 $ restores the high side without slowing the fall
Ncross_pn out_p out_n vdd vdd pmos_lvt l=20n nfin=2 $ matches its partner

* precharge
Npre_op out_p clk vdd vdd pmos_lvt l=20n nfin=2 $ recharges out_p within half a 6.4 GHz cycle
Npre_on out_n clk vdd vdd pmos_lvt l=20n nfin=2 $ matches out_p
Npre_np node_p clk vdd vdd pmos_lvt l=20n nfin=1 $ clears the residue of the last decision from node_p
Npre_nn node_n clk vdd vdd pmos_lvt l=20n nfin=1 $ matches node_p

* output buffers
Nbuf_pp1 buf_p out_p vdd vdd pmos_lvt l=20n nfin=1 $ small, equal loads on out_p and out_n whatever the latch holds
Nbuf_pn1 buf_p out_p vss vss nmos_lvt l=20n nfin=1 $ small, equal loads on out_p and out_n whatever the latch holds
Nbuf_np1 buf_n out_n vdd vdd pmos_lvt l=20n nfin=1 $ same as the out_p side
Nbuf_nn1 buf_n out_n vss vss nmos_lvt l=20n nfin=1 $ same as the out_p side
Nbuf_pp2 reset_b buf_p vdd vdd pmos_lvt l=20n nfin=2 $ drives the latch gates
Nbuf_pn2 reset_b buf_p vss vss nmos_lvt l=20n nfin=2 $ drives the latch gates
Nbuf_np2 set_b buf_n vdd vdd pmos_lvt l=20n nfin=2 $ same as the reset side
Nbuf_nn2 set_b buf_n vss vss nmos_lvt l=20n nfin=2 $ same as the reset side

* set-reset latch
Nset_pa q set_b vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up, set_b low sets q
Nset_pb q qb vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up from the other side
Nset_na q set_b set_x vss nmos_lvt l=20n nfin=2 $ stacked pull-down, doubled for the stack
Nset_nb set_x qb vss vss nmos_lvt l=20n nfin=2 $ stacked pull-down, doubled for the stack
Nreset_pa qb reset_b vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the set gate
Nreset_pb qb q vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the set gate
Nreset_na qb reset_b reset_x vss nmos_lvt l=20n nfin=2 $ mirror of the set gate
Nreset_nb reset_x q vss vss nmos_lvt l=20n nfin=2 $ mirror of the set gate

* wire loads
Ctail tail vss {0.15f*wscale}
Cnode_p node_p vss {0.15f*wscale}
Cnode_n node_n vss {0.15f*wscale}
Cout_p out_p vss {0.15f*wscale}
Cout_n out_n vss {0.15f*wscale}
Cbuf_p buf_p vss {0.15f*wscale}
Cbuf_n buf_n vss {0.15f*wscale}
Cset_b set_b vss {0.15f*wscale}
Creset_b reset_b vss {0.15f*wscale}
Cset_x set_x vss {0.15f*wscale}
Creset_x reset_x vss {0.15f*wscale}
Cq q vss {0.15f*wscale}
Cqb qb vss {0.15f*wscale}
.ends bq_slicer
