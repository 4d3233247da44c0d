* Whole lane on transistors, on either channel

* This file is the body of the lane bench. In front of it you need the corner's models, .temp,
* .param vdd and rspread, the leaf cells, .param lines for wscale, zq_code, post_weight,
* trim_b0 to trim_b5 (0 or 1, trim_b5 the sign), treset (reset release), tdelay (strobe
* receiver delay), tstop and max_step (the corner's maximum time step), the bias operating
* point as .ic lines, and a subcircuit named channel (ports in and out) that wraps ch8db or
* ch3db. python -m bulrush.lane writes that front file as lane_run.sp in its run folder, and
* you can rerun the lane there with ngspice -b lane_run.sp.

.include ../spice/bq_dq_drv.sp
.include ../spice/bq_dq_tx.sp
.include ../spice/bq_bias.sp
.include ../spice/dram/dram_end.sp
.include lane_source.sp

* supplies, one DQ on its own sources
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vd_dq vdd_dq 0 {vdd}
vq_dq vddq_dq 0 {vdd}
vd_bias vdd_bias 0 {vdd}
vq_bias vddq_bias 0 {vdd}

* VPD senses, rail to each load
vp_dq vpd vpd_dq 0
vp_st vpd vpd_st 0
vp_sc vpd vpd_sc 0
vp_7 vpd vpd_7 0

* clocks, phases and serialised bytes
xsource p0 p45 p90 p135 p180 p225 p270 p315 ck ckb
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 st0 st1 st2 st3 st4 st5 st6 st7 sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7
+ vdd 0 tb_lane_source release={treset}

* Clock buffers of each pin. The DQ's buffers sit on the DQ's own supply, so its clock load is
* counted in its energy.
xclk_ck_dq ck ck_dq vdd_dq 0 tb_buf2 fins=12
xclk_ckb_dq ckb ckb_dq vdd_dq 0 tb_buf2 fins=12
xclk_pa_dq p0 pa_dq vdd_dq 0 tb_buf2 fins=12
xclk_pb_dq p90 pb_dq vdd_dq 0 tb_buf2 fins=12
xclk_pc_dq p180 pc_dq vdd_dq 0 tb_buf2 fins=12
xclk_pd_dq p270 pd_dq vdd_dq 0 tb_buf2 fins=12
xclk_ck_st ck ck_st vdd 0 tb_buf2 fins=12
xclk_ckb_st ckb ckb_st vdd 0 tb_buf2 fins=12
xclk_pa_st p45 pa_st vdd 0 tb_buf2 fins=12
xclk_pb_st p135 pb_st vdd 0 tb_buf2 fins=12
xclk_pc_st p225 pc_st vdd 0 tb_buf2 fins=12
xclk_pd_st p315 pd_st vdd 0 tb_buf2 fins=12
xclk_ck_sc ck ck_sc vdd 0 tb_buf2 fins=12
xclk_ckb_sc ckb ckb_sc vdd 0 tb_buf2 fins=12
xclk_pa_sc p45 pa_sc vdd 0 tb_buf2 fins=12
xclk_pb_sc p135 pb_sc vdd 0 tb_buf2 fins=12
xclk_pc_sc p225 pc_sc vdd 0 tb_buf2 fins=12
xclk_pd_sc p315 pd_sc vdd 0 tb_buf2 fins=12

* pins under test
xdq dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 ck_dq ckb_dq pa_dq pb_dq pc_dq pd_dq pad_dq dm_dq dp_dq vdd_dq vddq_dq vpd_dq 0
+ bq_dq_tx n={zq_code} w={post_weight}
xst st0 st1 st2 st3 st4 st5 st6 st7 ck_st ckb_st pa_st pb_st pc_st pd_st pad_st dm_st dp_st vdd vddq vpd_st 0
+ bq_dq_tx n={zq_code} w={post_weight}
xsc sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 ck_sc ckb_sc pa_sc pb_sc pc_sc pd_sc pad_sc dm_sc dp_sc vdd vddq vpd_sc 0
+ bq_dq_tx n={zq_code} w={post_weight}

* Other seven DQs: one pin's predriver and slice groups at seven times the count, on the DQ's
* data. Each group carries the multiple itself, because ngspice drops an outer m on OSDI devices.
xbuf7m dm_dq dm_7 vdd 0 tb_buf2 fins=24
xbuf7p dp_dq dp_7 vdd 0 tb_buf2 fins=24
xpre7_main dm_7 dp_7 0 vdd pug7_main pdg7_main vdd vpd_7 0 bq_predrv m={7*(zq_code-post_weight)}
xpre7_post dm_7 dp_7 vdd vdd pug7_post pdg7_post vdd vpd_7 0 bq_predrv m={7*post_weight}
xpre7_off dm_7 dp_7 0 0 pug7_off pdg7_off vdd vpd_7 0 bq_predrv m={7*(48-zq_code)}
xsl7_main pug7_main pdg7_main pad_7 vddq 0 bq_slice m={7*(zq_code-post_weight)}
xsl7_post pug7_post pdg7_post pad_7 vddq 0 bq_slice m={7*post_weight}
xsl7_off pug7_off pdg7_off pad_7 vddq 0 bq_slice m={7*(48-zq_code)}
cpad7 pad_7 0 1.4p $ seven stated pad loads
rterm7 pad_7 vddq {50/7} $ seven stated terminations

* shared bias, trim held at its code through the register's output resistance
vtrim0 trim0_src 0 {trim_b0*vdd}
rtrim0 trim0_src trim0 100
vtrim1 trim1_src 0 {trim_b1*vdd}
rtrim1 trim1_src trim1 100
vtrim2 trim2_src 0 {trim_b2*vdd}
rtrim2 trim2_src trim2 100
vtrim3 trim3_src 0 {trim_b3*vdd}
rtrim3 trim3_src trim3 100
vtrim4 trim4_src 0 {trim_b4*vdd}
rtrim4 trim4_src trim4 100
vtrim5 trim5_src 0 {trim_b5*vdd}
rtrim5 trim5_src trim5 100
iref ibias 0 10u
xbias vddq_bias trim0 trim1 trim2 trim3 trim4 trim5 0 ibias vpd mid sense vdd_bias 0 bq_bias

* channels
xch_dq pad_dq dram_dq channel
xch_st pad_st dram_st channel
xch_sc pad_sc dram_sc channel

* DRAM end
vref vref_source 0 {0.75*vdd}
rref vref_source vref 100
cref vref 0 100f
xdram dram_dq dram_st dram_sc vref q_rise q_fall vdd vddq 0 dram_end tdelay={tdelay}

* Merge breakpoints closer than 10 fs, because the sources, bridges and delayed T-line edges
* otherwise meet within rounding and the step collapses to 1e-24 s.
.option minbreak=1e-14

* Integrate with gear, because the trapezoidal rule rings on the stiff drain nodes of the
* seven-pin stand-in at ff and the step falls to 1 fs near 0.8 ns. A 2 ps maximum step with
* reltol=2e-3 and KLU takes about half the CPU of the 1 ps default run; doc/failures.rst
* compares the two at typical. Newton's current check stops at 1e-10 A, not 1e-12 A: at 1e-12 A
* the fast corner iterated at 1 fs steps for minutes near 0.8 ns, and at 1e-10 A the eye at ff
* moved by 0.4 mV. XSPICE cuts trtol to 1 for its bridges; xtrtol=7 gives the
* analog part back the usual truncation tolerance. doc/failures.rst has both comparisons.
.option method=gear reltol=2e-3 klu abstol=1e-10 xtrtol=7
* The maximum step is 1.5 ps at ff: at 2 ps the step collapsed to 2.5e-24 s there near 9.9 ns on
* dram_st, and reltol=1e-3 or a stronger strobe receiver moved the collapse but kept it, while
* 1.5 ps ran through with fewer Newton iterations. bulrush.lane sets it by corner.
.tran 1p {tstop} 0 {max_step} uic
.save v(dram_dq) v(dram_st) v(dram_sc) v(xdram.dq_late) v(q_rise) v(q_fall) v(vpd)
+ i(vq_dq) i(vd_dq) i(vp_dq) i(vp_st) i(vp_sc) i(vp_7) i(vd_bias) i(vq_bias)

.control
set wr_singlescale
set wr_vecnames
run
let t_end = time[length(time) - 1]
print t_end
rusage traniter tranpoints accept rejected
* Resample on the 1 ps grid, because a collapsed step prints equal times.
linearize v(dram_dq) v(dram_st) v(dram_sc) v(xdram.dq_late) v(q_rise) v(q_fall) v(vpd) i(vq_dq) i(vd_dq) i(vp_dq) i(vp_st) i(vp_sc) i(vp_7) i(vd_bias) i(vq_bias)
wrdata lane.dat v(dram_dq) v(dram_st) v(dram_sc) v(xdram.dq_late) v(q_rise) v(q_fall) v(vpd) i(vq_dq) i(vd_dq) i(vp_dq) i(vp_st) i(vp_sc) i(vp_7) i(vd_bias) i(vq_bias)
.endc
