Serialiser chain bench, lane source to main and post 4:1 muxes
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rspread=1 wscale=1
.temp 25

.include ../spice/bq_ser8to4.sp
.include ../spice/bq_mux4to1.sp
.include ../spice/bq_predrv.sp
.include lane_source.sp

* ZQ code and post-cursor weight of the predriver loads
.param n=30 w=4

Vdd vdd 0 {vdd}
Vss vss 0 0

* Stand-in for the bias block, the loads only need a pull-down rail
Vpd vpd 0 0.45

Xsource p0 p45 p90 p135 p180 p225 p270 p315 ck ckb
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ st0 st1 st2 st3 st4 st5 st6 st7
+ sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7
+ vdd vss tb_lane_source

* DQ pin
Xser_dq dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 ck ckb p0 p90 p180 p270 dq_q0 dq_q1 dq_q2 dq_q3 vdd vss bq_ser8to4
Xmain_dq dq_q0 dq_q1 dq_q2 dq_q3 p0 p90 p180 p270 dq_dm vdd vss bq_mux4to1
Xpost_dq dq_q0 dq_q1 dq_q2 dq_q3 p90 p180 p270 p0 dq_dp vdd vss bq_mux4to1

* Load the DQ muxes with 48 predrivers
Xpd_dq_main dq_dm dq_dp vss vdd dq_pug1 dq_pdg1 vdd vpd vss bq_predrv m={n-w}
Xpd_dq_post dq_dm dq_dp vdd vdd dq_pug2 dq_pdg2 vdd vpd vss bq_predrv m={w}
Xpd_dq_off dq_dm dq_dp vss vss dq_pug3 dq_pdg3 vdd vpd vss bq_predrv m={48-n}
Cdq_dm_route dq_dm vss {48*0.15f*wscale}
Cdq_dp_route dq_dp vss {48*0.15f*wscale}

* DQS_t pin, on the strobe phases
Xser_st st0 st1 st2 st3 st4 st5 st6 st7 ck ckb p45 p135 p225 p315 st_q0 st_q1 st_q2 st_q3 vdd vss bq_ser8to4
Xmain_st st_q0 st_q1 st_q2 st_q3 p45 p135 p225 p315 st_dm vdd vss bq_mux4to1
Xpost_st st_q0 st_q1 st_q2 st_q3 p135 p225 p315 p45 st_dp vdd vss bq_mux4to1

* Load the DQS_t muxes the same way
Xpd_st_main st_dm st_dp vss vdd st_pug1 st_pdg1 vdd vpd vss bq_predrv m={n-w}
Xpd_st_post st_dm st_dp vdd vdd st_pug2 st_pdg2 vdd vpd vss bq_predrv m={w}
Xpd_st_off st_dm st_dp vss vss st_pug3 st_pdg3 vdd vpd vss bq_predrv m={48-n}
Cst_dm_route st_dm vss {48*0.15f*wscale}
Cst_dp_route st_dp vss {48*0.15f*wscale}

* Start from zero with uic, because the operating point does not converge at ff (-40 C)
.option maxstep=1p
.tran 1p 40n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata ser_tb.txt v(dq_dm) v(dq_dp) v(st_dm) v(st_dp) v(p0) v(ck) v(dq0) v(dq_q0) v(dq_q1) v(dq_q2) v(dq_q3)
.endc
.end
