* StrongARM slicer
.subckt bq_slicer inp inn clk q qb vdd vss params: m=1

* Carry m on every device by hand, because ngspice does not pass an instance multiplier on to OSDI
* devices. Floor it at 1e-3 so that a group at m = 0 keeps a DC path at its internal nodes.

* clocked tail
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 m={max(m,1e-3)} $ as wide as the pair, so the common-mode fall of node_p and node_n is short beside the regeneration

* input pair
Nin_p node_p inp tail vss nmos_lvt l=20n nfin=16 m={max(m,1e-3)} $ gm for 1 mV within 40 ps at ss from a 0.45 V common mode up to VDD
Nin_n node_n inn tail vss nmos_lvt l=20n nfin=16 m={max(m,1e-3)} $ matches its partner

* cross-coupled pair
Ncross_np out_n out_p node_p vss nmos_lvt l=20n nfin=8 m={max(m,1e-3)} $ half the pair, regeneration gm against the outputs' own load
Ncross_nn out_p out_n node_n vss nmos_lvt l=20n nfin=8 m={max(m,1e-3)} $ matches its partner
Ncross_pp out_n out_p vdd vdd pmos_lvt l=20n nfin=4 m={max(m,1e-3)} $ adds gm while both outputs sit near VDD/2; wider gave no speed at ss
Ncross_pn out_p out_n vdd vdd pmos_lvt l=20n nfin=4 m={max(m,1e-3)} $ matches its partner

* precharge
Npre_op out_p clk vdd vdd pmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ recharges out_p within half a 6.4 GHz cycle at ss
Npre_on out_n clk vdd vdd pmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ matches out_p
Npre_np node_p clk vdd vdd pmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ clears the residue of the last decision from node_p
Npre_nn node_n clk vdd vdd pmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ matches node_p

* output buffers
Nbuf_pp1 buf_p out_p vdd vdd pmos_lvt l=20n nfin=2 m={max(m,1e-3)} $ small, equal loads on out_p and out_n whatever the latch holds
Nbuf_pn1 buf_p out_p vss vss nmos_lvt l=20n nfin=2 m={max(m,1e-3)} $ small, equal loads on out_p and out_n whatever the latch holds
Nbuf_np1 buf_n out_n vdd vdd pmos_lvt l=20n nfin=2 m={max(m,1e-3)} $ same as the out_p side
Nbuf_nn1 buf_n out_n vss vss nmos_lvt l=20n nfin=2 m={max(m,1e-3)} $ same as the out_p side
Nbuf_pp2 reset_b buf_p vdd vdd pmos_lvt l=20n nfin=4 m={max(m,1e-3)} $ drives the qb pull-up, two times the first stage
Nbuf_pn2 reset_b buf_p vss vss nmos_lvt l=20n nfin=4 m={max(m,1e-3)} $ drives the qb pull-up, two times the first stage
Nbuf_np2 set_b buf_n vdd vdd pmos_lvt l=20n nfin=4 m={max(m,1e-3)} $ same as the reset side
Nbuf_nn2 set_b buf_n vss vss nmos_lvt l=20n nfin=4 m={max(m,1e-3)} $ same as the reset side

* set-reset latch
* Each output is pulled up from its own side and pulled down from the other, so q rises and falls
* in one gate. The NAND latch that this replaces let q fall only after qb had risen, which cost
* about 9 ps at ss (schematic, build/slicer/quick).
Nq_up q set_b vdd vdd pmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ set_b low sets q, three times the keeper
Nq_down q buf_p vss vss nmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ buf_p high clears q, three times the keeper
Nqb_up qb reset_b vdd vdd pmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ mirror of q
Nqb_down qb buf_n vss vss nmos_lvt l=20n nfin=3 m={max(m,1e-3)} $ mirror of q
Nkeep_qp q qb vdd vdd pmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ holds q through precharge, one fin so the drivers win at once
Nkeep_qn q qb vss vss nmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ holds q through precharge, one fin so the drivers win at once
Nkeep_qbp qb q vdd vdd pmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ mirror of the q keeper
Nkeep_qbn qb q vss vss nmos_lvt l=20n nfin=1 m={max(m,1e-3)} $ mirror of the q keeper

* wire loads
Ctail tail vss {0.15f*wscale} m={max(m,1e-3)}
Cnode_p node_p vss {0.15f*wscale} m={max(m,1e-3)}
Cnode_n node_n vss {0.15f*wscale} m={max(m,1e-3)}
Cout_p out_p vss {0.15f*wscale} m={max(m,1e-3)}
Cout_n out_n vss {0.15f*wscale} m={max(m,1e-3)}
Cbuf_p buf_p vss {0.15f*wscale} m={max(m,1e-3)}
Cbuf_n buf_n vss {0.15f*wscale} m={max(m,1e-3)}
Cset_b set_b vss {0.15f*wscale} m={max(m,1e-3)}
Creset_b reset_b vss {0.15f*wscale} m={max(m,1e-3)}
Cq q vss {0.15f*wscale} m={max(m,1e-3)}
Cqb qb vss {0.15f*wscale} m={max(m,1e-3)}
.ends bq_slicer
