* 8:4 flip-flop mux
.subckt bq_ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb p0 p90 p180 p270 q0 q1 q2 q3 vdd vss

* The byte is launched on the rising edge of ck and held for a whole ck cycle. Bits 0 to 3
* are used while ck is low, before they change, so they need no capture. Bits 4 to 7 are
* used while ck is high and are held by latches that close on the rising edge of ck.

* Every latch and flop is built from dynamic C2MOS stages. Each takes its complement clock
* from the opposite input (ckb for ck, p0 for p180, p90 for p270) instead of a local
* inverter, which C2MOS allows because it does not race through when the two edges overlap
* slightly. No node is left floating for more than 312 ps.

* hold bit 4 while ck is high
Nhold4_p1 hold4_sp d4 vdd vdd pmos_lvt l=20n nfin=2 $ two fins, one gate load on the incoming bit
Nhold4_p2 hold4_n ck hold4_sp vdd pmos_lvt l=20n nfin=2 $ two fins, one gate load on the incoming bit
Nhold4_n2 hold4_n ckb hold4_sn vss nmos_lvt l=20n nfin=2 $ two fins, one gate load on the incoming bit
Nhold4_n1 hold4_sn d4 vss vss nmos_lvt l=20n nfin=2 $ two fins, one gate load on the incoming bit
Nhold4_o_p l4 hold4_n vdd vdd pmos_lvt l=20n nfin=2 $ two fins, restores the level into one mux stack
Nhold4_o_n l4 hold4_n vss vss nmos_lvt l=20n nfin=2 $ two fins, restores the level into one mux stack

* hold bit 5 while ck is high
Nhold5_p1 hold5_sp d5 vdd vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Nhold5_p2 hold5_n ck hold5_sp vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Nhold5_n2 hold5_n ckb hold5_sn vss nmos_lvt l=20n nfin=2 $ same as bit 4
Nhold5_n1 hold5_sn d5 vss vss nmos_lvt l=20n nfin=2 $ same as bit 4
Nhold5_o_p l5 hold5_n vdd vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Nhold5_o_n l5 hold5_n vss vss nmos_lvt l=20n nfin=2 $ same as bit 4

* hold bit 6 while ck is high
Nhold6_p1 hold6_sp d6 vdd vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Nhold6_p2 hold6_n ck hold6_sp vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Nhold6_n2 hold6_n ckb hold6_sn vss nmos_lvt l=20n nfin=2 $ same as bit 4
Nhold6_n1 hold6_sn d6 vss vss nmos_lvt l=20n nfin=2 $ same as bit 4
Nhold6_o_p l6 hold6_n vdd vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Nhold6_o_n l6 hold6_n vss vss nmos_lvt l=20n nfin=2 $ same as bit 4

* hold bit 7 while ck is high
Nhold7_p1 hold7_sp d7 vdd vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Nhold7_p2 hold7_n ck hold7_sp vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Nhold7_n2 hold7_n ckb hold7_sn vss nmos_lvt l=20n nfin=2 $ same as bit 4
Nhold7_n1 hold7_sn d7 vss vss nmos_lvt l=20n nfin=2 $ same as bit 4
Nhold7_o_p l7 hold7_n vdd vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Nhold7_o_n l7 hold7_n vss vss nmos_lvt l=20n nfin=2 $ same as bit 4

* select stream 0, d0 while ck is low and l4 while ck is high
Nsel0a_p1 sel0a_sp d0 vdd vdd pmos_lvt l=20n nfin=2 $ two fins, one gate load on the incoming bit
Nsel0a_p2 x0 ck sel0a_sp vdd pmos_lvt l=20n nfin=2 $ two fins, one gate load on the incoming bit
Nsel0a_n2 x0 ckb sel0a_sn vss nmos_lvt l=20n nfin=2 $ two fins, one gate load on the incoming bit
Nsel0a_n1 sel0a_sn d0 vss vss nmos_lvt l=20n nfin=2 $ two fins, one gate load on the incoming bit
Nsel0b_p1 sel0b_sp l4 vdd vdd pmos_lvt l=20n nfin=2 $ matches the other branch
Nsel0b_p2 x0 ckb sel0b_sp vdd pmos_lvt l=20n nfin=2 $ matches the other branch
Nsel0b_n2 x0 ck sel0b_sn vss nmos_lvt l=20n nfin=2 $ matches the other branch
Nsel0b_n1 sel0b_sn l4 vss vss nmos_lvt l=20n nfin=2 $ matches the other branch

* select stream 1, d1 while ck is low and l5 while ck is high
Nsel1a_p1 sel1a_sp d1 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel1a_p2 x1 ck sel1a_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel1a_n2 x1 ckb sel1a_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nsel1a_n1 sel1a_sn d1 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nsel1b_p1 sel1b_sp l5 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel1b_p2 x1 ckb sel1b_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel1b_n2 x1 ck sel1b_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nsel1b_n1 sel1b_sn l5 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0

* select stream 2, d2 while ck is low and l6 while ck is high
Nsel2a_p1 sel2a_sp d2 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel2a_p2 x2 ck sel2a_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel2a_n2 x2 ckb sel2a_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nsel2a_n1 sel2a_sn d2 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nsel2b_p1 sel2b_sp l6 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel2b_p2 x2 ckb sel2b_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel2b_n2 x2 ck sel2b_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nsel2b_n1 sel2b_sn l6 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0

* select stream 3, d3 while ck is low and l7 while ck is high
Nsel3a_p1 sel3a_sp d3 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel3a_p2 x3 ck sel3a_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel3a_n2 x3 ckb sel3a_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nsel3a_n1 sel3a_sn d3 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nsel3b_p1 sel3b_sp l7 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel3b_p2 x3 ckb sel3b_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nsel3b_n2 x3 ck sel3b_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nsel3b_n1 sel3b_sn l7 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0

* Each mux output x is the inverse of the selected bit, and so is the output of a centring
* flop, which has no output inverter. The retiming flops restore the polarity.

* Stream 0 is taken straight from its mux on p270, between the ck edges where the mux
* switches. Streams 1 to 3 switch too close to their own phase, so they are first taken on
* p180, in the middle of the mux output, then moved on to their own phase.

* retime stream 0 on p270
Nrt0m_p1 rt0m_sp x0 vdd vdd pmos_lvt l=20n nfin=2 $ two fins, each dynamic node sees one gate
Nrt0m_p2 rt0_m p270 rt0m_sp vdd pmos_lvt l=20n nfin=2 $ two fins, each dynamic node sees one gate
Nrt0m_n2 rt0_m p90 rt0m_sn vss nmos_lvt l=20n nfin=2 $ two fins, each dynamic node sees one gate
Nrt0m_n1 rt0m_sn x0 vss vss nmos_lvt l=20n nfin=2 $ two fins, each dynamic node sees one gate
Nrt0s_p1 rt0s_sp rt0_m vdd vdd pmos_lvt l=20n nfin=2 $ two fins, each dynamic node sees one gate
Nrt0s_p2 rt0_s p90 rt0s_sp vdd pmos_lvt l=20n nfin=2 $ two fins, each dynamic node sees one gate
Nrt0s_n2 rt0_s p270 rt0s_sn vss nmos_lvt l=20n nfin=2 $ two fins, each dynamic node sees one gate
Nrt0s_n1 rt0s_sn rt0_m vss vss nmos_lvt l=20n nfin=2 $ two fins, each dynamic node sees one gate
Nrt0o_p q0 rt0_s vdd vdd pmos_lvt l=20n nfin=3 $ three fins for the main and post NAND3 gates and their route
Nrt0o_n q0 rt0_s vss vss nmos_lvt l=20n nfin=3 $ three fins for the main and post NAND3 gates and their route

* centre stream 1 on p180
Nmid1m_p1 mid1m_sp x1 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid1m_p2 mid1_m p180 mid1m_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid1m_n2 mid1_m p0 mid1m_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nmid1m_n1 mid1m_sn x1 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nmid1s_p1 mid1s_sp mid1_m vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid1s_p2 r1 p0 mid1s_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid1s_n2 r1 p180 mid1s_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nmid1s_n1 mid1s_sn mid1_m vss vss nmos_lvt l=20n nfin=2 $ same as stream 0

* centre stream 2 on p180
Nmid2m_p1 mid2m_sp x2 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid2m_p2 mid2_m p180 mid2m_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid2m_n2 mid2_m p0 mid2m_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nmid2m_n1 mid2m_sn x2 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nmid2s_p1 mid2s_sp mid2_m vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid2s_p2 r2 p0 mid2s_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid2s_n2 r2 p180 mid2s_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nmid2s_n1 mid2s_sn mid2_m vss vss nmos_lvt l=20n nfin=2 $ same as stream 0

* centre stream 3 on p180
Nmid3m_p1 mid3m_sp x3 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid3m_p2 mid3_m p180 mid3m_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid3m_n2 mid3_m p0 mid3m_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nmid3m_n1 mid3m_sn x3 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nmid3s_p1 mid3s_sp mid3_m vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid3s_p2 r3 p0 mid3s_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nmid3s_n2 r3 p180 mid3s_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nmid3s_n1 mid3s_sn mid3_m vss vss nmos_lvt l=20n nfin=2 $ same as stream 0

* retime stream 1 on p0
Nrt1m_p1 rt1m_sp r1 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt1m_p2 rt1_m p0 rt1m_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt1m_n2 rt1_m p180 rt1m_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt1m_n1 rt1m_sn r1 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt1s_p1 rt1s_sp rt1_m vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt1s_p2 rt1_s p180 rt1s_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt1s_n2 rt1_s p0 rt1s_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt1s_n1 rt1s_sn rt1_m vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt1o_p q1 rt1_s vdd vdd pmos_lvt l=20n nfin=3 $ same as stream 0
Nrt1o_n q1 rt1_s vss vss nmos_lvt l=20n nfin=3 $ same as stream 0

* retime stream 2 on p90
Nrt2m_p1 rt2m_sp r2 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt2m_p2 rt2_m p90 rt2m_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt2m_n2 rt2_m p270 rt2m_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt2m_n1 rt2m_sn r2 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt2s_p1 rt2s_sp rt2_m vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt2s_p2 rt2_s p270 rt2s_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt2s_n2 rt2_s p90 rt2s_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt2s_n1 rt2s_sn rt2_m vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt2o_p q2 rt2_s vdd vdd pmos_lvt l=20n nfin=3 $ same as stream 0
Nrt2o_n q2 rt2_s vss vss nmos_lvt l=20n nfin=3 $ same as stream 0

* retime stream 3 on p180, one cycle after its centring flop
Nrt3m_p1 rt3m_sp r3 vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt3m_p2 rt3_m p180 rt3m_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt3m_n2 rt3_m p0 rt3m_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt3m_n1 rt3m_sn r3 vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt3s_p1 rt3s_sp rt3_m vdd vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt3s_p2 rt3_s p0 rt3s_sp vdd pmos_lvt l=20n nfin=2 $ same as stream 0
Nrt3s_n2 rt3_s p180 rt3s_sn vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt3s_n1 rt3s_sn rt3_m vss vss nmos_lvt l=20n nfin=2 $ same as stream 0
Nrt3o_p q3 rt3_s vdd vdd pmos_lvt l=20n nfin=3 $ same as stream 0
Nrt3o_n q3 rt3_s vss vss nmos_lvt l=20n nfin=3 $ same as stream 0

* wire load
Chold4_sp hold4_sp vss {0.15f*wscale}
Chold4_sn hold4_sn vss {0.15f*wscale}
Chold4_n hold4_n vss {0.15f*wscale}
Cl4 l4 vss {0.15f*wscale}
Chold5_sp hold5_sp vss {0.15f*wscale}
Chold5_sn hold5_sn vss {0.15f*wscale}
Chold5_n hold5_n vss {0.15f*wscale}
Cl5 l5 vss {0.15f*wscale}
Chold6_sp hold6_sp vss {0.15f*wscale}
Chold6_sn hold6_sn vss {0.15f*wscale}
Chold6_n hold6_n vss {0.15f*wscale}
Cl6 l6 vss {0.15f*wscale}
Chold7_sp hold7_sp vss {0.15f*wscale}
Chold7_sn hold7_sn vss {0.15f*wscale}
Chold7_n hold7_n vss {0.15f*wscale}
Cl7 l7 vss {0.15f*wscale}
Csel0a_sp sel0a_sp vss {0.15f*wscale}
Csel0a_sn sel0a_sn vss {0.15f*wscale}
Csel0b_sp sel0b_sp vss {0.15f*wscale}
Csel0b_sn sel0b_sn vss {0.15f*wscale}
Cx0 x0 vss {0.15f*wscale}
Csel1a_sp sel1a_sp vss {0.15f*wscale}
Csel1a_sn sel1a_sn vss {0.15f*wscale}
Csel1b_sp sel1b_sp vss {0.15f*wscale}
Csel1b_sn sel1b_sn vss {0.15f*wscale}
Cx1 x1 vss {0.15f*wscale}
Csel2a_sp sel2a_sp vss {0.15f*wscale}
Csel2a_sn sel2a_sn vss {0.15f*wscale}
Csel2b_sp sel2b_sp vss {0.15f*wscale}
Csel2b_sn sel2b_sn vss {0.15f*wscale}
Cx2 x2 vss {0.15f*wscale}
Csel3a_sp sel3a_sp vss {0.15f*wscale}
Csel3a_sn sel3a_sn vss {0.15f*wscale}
Csel3b_sp sel3b_sp vss {0.15f*wscale}
Csel3b_sn sel3b_sn vss {0.15f*wscale}
Cx3 x3 vss {0.15f*wscale}
Crt0m_sp rt0m_sp vss {0.15f*wscale}
Crt0m_sn rt0m_sn vss {0.15f*wscale}
Crt0s_sp rt0s_sp vss {0.15f*wscale}
Crt0s_sn rt0s_sn vss {0.15f*wscale}
Crt0_m rt0_m vss {0.15f*wscale}
Crt0_s rt0_s vss {0.15f*wscale}
Cmid1m_sp mid1m_sp vss {0.15f*wscale}
Cmid1m_sn mid1m_sn vss {0.15f*wscale}
Cmid1s_sp mid1s_sp vss {0.15f*wscale}
Cmid1s_sn mid1s_sn vss {0.15f*wscale}
Cmid1_m mid1_m vss {0.15f*wscale}
Cmid2m_sp mid2m_sp vss {0.15f*wscale}
Cmid2m_sn mid2m_sn vss {0.15f*wscale}
Cmid2s_sp mid2s_sp vss {0.15f*wscale}
Cmid2s_sn mid2s_sn vss {0.15f*wscale}
Cmid2_m mid2_m vss {0.15f*wscale}
Cmid3m_sp mid3m_sp vss {0.15f*wscale}
Cmid3m_sn mid3m_sn vss {0.15f*wscale}
Cmid3s_sp mid3s_sp vss {0.15f*wscale}
Cmid3s_sn mid3s_sn vss {0.15f*wscale}
Cmid3_m mid3_m vss {0.15f*wscale}
Crt1m_sp rt1m_sp vss {0.15f*wscale}
Crt1m_sn rt1m_sn vss {0.15f*wscale}
Crt1s_sp rt1s_sp vss {0.15f*wscale}
Crt1s_sn rt1s_sn vss {0.15f*wscale}
Crt1_m rt1_m vss {0.15f*wscale}
Crt1_s rt1_s vss {0.15f*wscale}
Crt2m_sp rt2m_sp vss {0.15f*wscale}
Crt2m_sn rt2m_sn vss {0.15f*wscale}
Crt2s_sp rt2s_sp vss {0.15f*wscale}
Crt2s_sn rt2s_sn vss {0.15f*wscale}
Crt2_m rt2_m vss {0.15f*wscale}
Crt2_s rt2_s vss {0.15f*wscale}
Crt3m_sp rt3m_sp vss {0.15f*wscale}
Crt3m_sn rt3m_sn vss {0.15f*wscale}
Crt3s_sp rt3s_sp vss {0.15f*wscale}
Crt3s_sn rt3s_sn vss {0.15f*wscale}
Crt3_m rt3_m vss {0.15f*wscale}
Crt3_s rt3_s vss {0.15f*wscale}
Cq0 q0 vss {0.15f*wscale}
Cq1 q1 vss {0.15f*wscale}
Cq2 q2 vss {0.15f*wscale}
Cq3 q3 vss {0.15f*wscale}
.ends
