* ZQ comparator
.subckt bq_zqcmp zq ref clk swap out vdd vss

* swap control
Nswap_p swap_b swap vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nswap_n swap_b swap vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* switch gates, open while clk is high
Nstraight_on_pa straight_on_x clk vdd vdd pmos_lvt l=20n nfin=2 $ NOR of clk and swap, series pull-up doubled
Nstraight_on_pb straight_on swap straight_on_x vdd pmos_lvt l=20n nfin=2 $ NOR of clk and swap, series pull-up doubled
Nstraight_on_na straight_on clk vss vss nmos_lvt l=20n nfin=1 $ opens the switch one gate after clk rises
Nstraight_on_nb straight_on swap vss vss nmos_lvt l=20n nfin=1 $ static
Nstraight_off_p straight_off straight_on vdd vdd pmos_lvt l=20n nfin=1 $ PMOS gates of the straight switches
Nstraight_off_n straight_off straight_on vss vss nmos_lvt l=20n nfin=1 $ PMOS gates of the straight switches
Ncross_on_pa cross_on_x clk vdd vdd pmos_lvt l=20n nfin=2 $ NOR of clk and swap_b, as the straight gate
Ncross_on_pb cross_on swap_b cross_on_x vdd pmos_lvt l=20n nfin=2 $ NOR of clk and swap_b, as the straight gate
Ncross_on_na cross_on clk vss vss nmos_lvt l=20n nfin=1 $ as the straight gate
Ncross_on_nb cross_on swap_b vss vss nmos_lvt l=20n nfin=1 $ static
Ncross_off_p cross_off cross_on vdd vdd pmos_lvt l=20n nfin=1 $ PMOS gates of the cross switches
Ncross_off_n cross_off cross_on vss vss nmos_lvt l=20n nfin=1 $ PMOS gates of the cross switches

* input swap switches
* The switches also open while clk is high, so the pair decides on the inputs held on its gates
* and its kickback never reaches the ZQ pin or the 5 kohm reference. Left closed, the reference
* side recovered from the kick far slower than the pin and 30 mV inputs were decided wrongly.
* The decision is not inverted back after the swap, because the logic expects it to follow the
* latch inputs.
Nstraight_pn inp straight_on zq vss nmos_lvt l=20n nfin=2 $ NMOS and PMOS together pass 0.33 to 0.37 V with either device near threshold
Nstraight_pp inp straight_off zq vdd pmos_lvt l=20n nfin=2 $ same as its NMOS
Nstraight_nn inn straight_on ref vss nmos_lvt l=20n nfin=2 $ same as the zq switch, so both gates see the same injection
Nstraight_np inn straight_off ref vdd pmos_lvt l=20n nfin=2 $ same as the zq switch, so both gates see the same injection
Ncross_pn inp cross_on ref vss nmos_lvt l=20n nfin=2 $ same as the straight switches
Ncross_pp inp cross_off ref vdd pmos_lvt l=20n nfin=2 $ same as the straight switches
Ncross_nn inn cross_on zq vss nmos_lvt l=20n nfin=2 $ same as the straight switches
Ncross_np inn cross_off zq vdd pmos_lvt l=20n nfin=2 $ same as the straight switches

* hold capacitors
* MOS capacitors, because the kit has no capacitor. About 0.05 fF a fin at 0.35 V.
Nhold_p vss inp vss vss nmos_lvt l=20n nfin=320 $ 16 fF holds inp within 35 mV when the tail pulls the pair's sources down
Nhold_n vss inn vss vss nmos_lvt l=20n nfin=320 $ matches inp
Nref_hold vss ref vss vss nmos_lvt l=20n nfin=3200 $ 160 fF, near the pad's 200 fF, so the switches leave equal charge on both sides

* evaluation clock
* Four inverters delay the evaluation past the switch gates, so the switches are open before the
* tail turns on.
Nclk_b_p clk_b clk vdd vdd pmos_lvt l=20n nfin=1 $ minimum, first of four
Nclk_b_n clk_b clk vss vss nmos_lvt l=20n nfin=1 $ minimum, first of four
Nclk_delay_p clk_delay clk_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum, adds delay
Nclk_delay_n clk_delay clk_b vss vss nmos_lvt l=20n nfin=1 $ minimum, adds delay
Nclk_delay_b_p clk_delay_b clk_delay vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the last stage
Nclk_delay_b_n clk_delay_b clk_delay vss vss nmos_lvt l=20n nfin=2 $ fans out to the last stage
Neval_p eval clk_delay_b vdd vdd pmos_lvt l=20n nfin=6 $ drives the tail and the precharge gates, 24 fins
Neval_n eval clk_delay_b vss vss nmos_lvt l=20n nfin=6 $ drives the tail and the precharge gates, 24 fins

* clocked tail
Ntail tail eval vss vss nmos_lvt l=20n nfin=16 $ half the pair, so the pair keeps most of its gate drive at a 0.33 V common mode

* input pair
* NMOS, because at VDDQ/2 an NMOS pair carries more current a fin than a PMOS pair would from the
* same supply (5.4 against 3.5 uA at ss), so it decides sooner with less noise.
Nin_p node_p inp tail vss nmos_lvt l=20n nfin=32 $ 4.6 mV sigma a device, and the swap cancels what is left
Nin_n node_n inn tail vss nmos_lvt l=20n nfin=32 $ matches its partner

* regenerative latch
Nlatch_np out_n out_p node_p vss nmos_lvt l=20n nfin=8 $ a quarter of the pair, its offset is divided by the pair's gain
Nlatch_nn out_p out_n node_n vss nmos_lvt l=20n nfin=8 $ matches its partner
Nlatch_pp out_n out_p vdd vdd pmos_lvt l=20n nfin=4 $ restores the high side, half the NMOS so the fall is not slowed
Nlatch_pn out_p out_n vdd vdd pmos_lvt l=20n nfin=4 $ matches its partner

* precharge
Npre_op out_p eval vdd vdd pmos_lvt l=20n nfin=2 $ recharges out_p within the clk-low phase with a wide margin
Npre_on out_n eval vdd vdd pmos_lvt l=20n nfin=2 $ matches out_p
Npre_np node_p eval vdd vdd pmos_lvt l=20n nfin=2 $ clears the last decision from node_p, so no memory is left
Npre_nn node_n eval vdd vdd pmos_lvt l=20n nfin=2 $ matches node_p

* output buffers
Nbuf_pp1 buf_p out_p vdd vdd pmos_lvt l=20n nfin=1 $ small, equal loads on out_p and out_n whatever the latch holds
Nbuf_pn1 buf_p out_p vss vss nmos_lvt l=20n nfin=1 $ small, equal loads on out_p and out_n whatever the latch holds
Nbuf_np1 buf_n out_n vdd vdd pmos_lvt l=20n nfin=1 $ same as the out_p side
Nbuf_nn1 buf_n out_n vss vss nmos_lvt l=20n nfin=1 $ same as the out_p side
Nbuf_pp2 reset_b buf_p vdd vdd pmos_lvt l=20n nfin=2 $ drives the latch gates
Nbuf_pn2 reset_b buf_p vss vss nmos_lvt l=20n nfin=2 $ drives the latch gates
Nbuf_np2 set_b buf_n vdd vdd pmos_lvt l=20n nfin=2 $ same as the reset side
Nbuf_nn2 set_b buf_n vss vss nmos_lvt l=20n nfin=2 $ same as the reset side

* set-reset latch, holds the decision while clk is low
Nset_pa q set_b vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up, set_b low sets q
Nset_pb q qb vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up from the other side
Nset_na q set_b set_x vss nmos_lvt l=20n nfin=2 $ stacked pull-down, doubled for the stack
Nset_nb set_x qb vss vss nmos_lvt l=20n nfin=2 $ stacked pull-down, doubled for the stack
Nreset_pa qb reset_b vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the set gate
Nreset_pb qb q vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the set gate
Nreset_na qb reset_b reset_x vss nmos_lvt l=20n nfin=2 $ mirror of the set gate
Nreset_nb reset_x q vss vss nmos_lvt l=20n nfin=2 $ mirror of the set gate

* output driver
Nout_p out qb vdd vdd pmos_lvt l=20n nfin=2 $ keeps the logic's wire off the latch
Nout_n out qb vss vss nmos_lvt l=20n nfin=2 $ keeps the logic's wire off the latch

* wire loads
Cswap_b swap_b vss {0.15f*wscale}
Cstraight_on straight_on vss {0.15f*wscale}
Cstraight_on_x straight_on_x vss {0.15f*wscale}
Cstraight_off straight_off vss {0.15f*wscale}
Ccross_on cross_on vss {0.15f*wscale}
Ccross_on_x cross_on_x vss {0.15f*wscale}
Ccross_off cross_off vss {0.15f*wscale}
Cclk_b clk_b vss {0.15f*wscale}
Cclk_delay clk_delay vss {0.15f*wscale}
Cclk_delay_b clk_delay_b vss {0.15f*wscale}
Ceval eval vss {0.15f*wscale}
Cinp inp vss {0.15f*wscale}
Cinn inn vss {0.15f*wscale}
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
.ends bq_zqcmp
