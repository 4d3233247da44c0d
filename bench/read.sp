* Read path on transistors, on either channel

* This file is the body of the read bench. In front of it you need the corner's models, .temp,
* .param vdd and rspread, the leaf cells, .param lines for wscale, zq_code, read_weight, vpd (the
* bias's VPD at its operating point), delay_b0 to delay_b5 and vref_b0 to vref_b5 (0 or 1, b0 the
* least significant), other_pad (the other seven DQs' held pad level), tstop and max_step (the
* corner's maximum time step), the .ic lines of the VREF generator and the DQ amplifiers at
* their operating point (read_start.ic, from bench/read_start.sp), and a subcircuit named channel
* (ports in and out) that wraps ch8db or ch3db, after an .include of that channel's file. The
* DQ's four streams come from read_stimulus.sp in the folder you run in, a subckt read_streams of
* four PWL sources.
* python -m bulrush.read writes these files into its run folder, the front file as read_run.sp,
* and you can rerun the bench there with ngspice -b read_run.sp.

.include ../spice/bq_dq_drv.sp
.include ../spice/dram/dram_tx.sp
.include ../spice/bq_dq_term.sp
.include lane_source.sp
.include read_source.sp
.include read_stimulus.sp

* DRAM supplies
vd_dram vdd_dram 0 {vdd}
vq_dram vddq_dram 0 {vdd}

* lane supplies
* Each read-side block has its own source, so that its current can be saved. vdd feeds only the
* terminating pins' static predrivers.
vvdd vdd 0 {vdd}
vq_term_dq vddq_term_dq 0 {vdd}
vq_term_strobe vddq_term_strobe 0 {vdd}
vq_vref vddq_vref 0 {vdd}
vd_amp_dq vdd_amp_dq 0 {vdd}
vd_slicers vdd_slicers 0 {vdd}
vd_strobe vdd_strobe 0 {vdd}
vd_other_amp vdd_other_amp 0 {vdd}
vd_other_slicers vdd_other_slicers 0 {vdd}

* A read switches no bias loop, so the VPD rails of the fixture and of the terminating pins are
* stated ideal sources at the bias's operating point.
vp_dram vpd_dram 0 {vpd}
vp_lane vpd 0 {vpd}

* phases and streams
xsource pa pb pc pd dq0 dq1 dq2 dq3 st0 st1 st2 st3 sc0 sc1 sc2 sc3 vdd_dram 0 tb_read_source

* clock buffers of each transmitter
xclk_pa_dq pa pa_dq vdd_dram 0 tb_buf2 fins=12
xclk_pb_dq pb pb_dq vdd_dram 0 tb_buf2 fins=12
xclk_pc_dq pc pc_dq vdd_dram 0 tb_buf2 fins=12
xclk_pd_dq pd pd_dq vdd_dram 0 tb_buf2 fins=12
xclk_pa_st pa pa_st vdd_dram 0 tb_buf2 fins=12
xclk_pb_st pb pb_st vdd_dram 0 tb_buf2 fins=12
xclk_pc_st pc pc_st vdd_dram 0 tb_buf2 fins=12
xclk_pd_st pd pd_st vdd_dram 0 tb_buf2 fins=12
xclk_pa_sc pa pa_sc vdd_dram 0 tb_buf2 fins=12
xclk_pb_sc pb pb_sc vdd_dram 0 tb_buf2 fins=12
xclk_pc_sc pc pc_sc vdd_dram 0 tb_buf2 fins=12
xclk_pd_sc pd pd_sc vdd_dram 0 tb_buf2 fins=12

* DRAM transmitters
xtx_dq dq0 dq1 dq2 dq3 pa_dq pb_dq pc_dq pd_dq dram_dq vdd_dram vddq_dram vpd_dram 0 dram_tx n={zq_code} w={read_weight}
xtx_st st0 st1 st2 st3 pa_st pb_st pc_st pd_st dram_st vdd_dram vddq_dram vpd_dram 0 dram_tx n={zq_code} w={read_weight}
xtx_sc sc0 sc1 sc2 sc3 pa_sc pb_sc pc_sc pd_sc dram_sc vdd_dram vddq_dram vpd_dram 0 dram_tx n={zq_code} w={read_weight}

* channels, lane side at the input as in the read model's step deck
xch_dq pad_dq dram_dq channel
xch_st pad_st dram_st channel
xch_sc pad_sc dram_sc channel

* lane pins in read mode
xterm_dq pad_dq vdd vddq_term_dq vpd 0 bq_dq_term n={zq_code}
xterm_st pad_st vdd vddq_term_strobe vpd 0 bq_dq_term n={zq_code}
xterm_sc pad_sc vdd vddq_term_strobe vpd 0 bq_dq_term n={zq_code}

* register outputs for the codes
vdly0 dly0_src 0 {delay_b0*vdd}
vdly1 dly1_src 0 {delay_b1*vdd}
vdly2 dly2_src 0 {delay_b2*vdd}
vdly3 dly3_src 0 {delay_b3*vdd}
vdly4 dly4_src 0 {delay_b4*vdd}
vdly5 dly5_src 0 {delay_b5*vdd}
rdly0 dly0_src dly0 100
rdly1 dly1_src dly1 100
rdly2 dly2_src dly2 100
rdly3 dly3_src dly3 100
rdly4 dly4_src dly4 100
rdly5 dly5_src dly5 100
vvref0 vref0_src 0 {vref_b0*vdd}
vvref1 vref1_src 0 {vref_b1*vdd}
vvref2 vref2_src 0 {vref_b2*vdd}
vvref3 vref3_src 0 {vref_b3*vdd}
vvref4 vref4_src 0 {vref_b4*vdd}
vvref5 vref5_src 0 {vref_b5*vdd}
rvref0 vref0_src vref0 100
rvref1 vref1_src vref1 100
rvref2 vref2_src vref2 100
rvref3 vref3_src vref3 100
rvref4 vref4_src vref4 100
rvref5 vref5_src vref5 100

* VREF generator
* Every named node of the generator and of the DQ amplifiers on vref starts at its operating point
* from read_start.ic, and vref above it by the charge that the devices' internal nodes then draw
* (see read_start.sp). An .ic on vref alone leaves the rest at zero under uic, and the charge
* they draw from the decoupling returns through the compare window as drift.
xvref vref0 vref1 vref2 vref3 vref4 vref5 vref vddq_vref 0 bq_vref

* input amplifiers
xamp_dq pad_dq vref amp_dq_p amp_dq_n vdd_amp_dq 0 bq_rx_amp
xamp_st pad_st pad_sc amp_st_p amp_st_n vdd_strobe 0 bq_rx_amp

* strobe delay and clocks
xdelay amp_st_p amp_st_n dly0 dly1 dly2 dly3 dly4 dly5 strobe_late vdd_strobe 0 bq_rx_dly
xclocks strobe_late ck ckb vdd_strobe 0 bq_rx_clk

* DQ slicers
xslicer_rise amp_dq_p amp_dq_n ck q_rise qb_rise vdd_slicers 0 bq_slicer
xslicer_fall amp_dq_p amp_dq_n ckb q_fall qb_fall vdd_slicers 0 bq_slicer

* other seven DQs, as clock load
* Their amplifiers sit on vref with the pads held 50 mV above the VREF code's level through the
* pads' own 25 ohm, so each slicer pair sees an amplifier's output impedance, every decision
* resolves at once and draws the same clock current each cycle.
vother other_src 0 {other_pad}
rother other_src other_dq {25/7}
xamp_other other_dq vref other_p other_n vdd_other_amp 0 bq_rx_amp m=7
xslicer7_rise other_p other_n ck q7_rise qb7_rise vdd_other_slicers 0 bq_slicer m=7
xslicer7_fall other_p other_n ckb q7_fall qb7_fall vdd_other_slicers 0 bq_slicer m=7

* Merge breakpoints closer than 10 fs, as in the lane, because the PWL corners and the delayed
* T-line edges otherwise meet within rounding.
.option minbreak=1e-14

* Integrate as the lane does (gear, reltol=2e-3, KLU, Newton's current check at 1e-10 A), with
* the maximum step that bulrush.read gives (1.5 ps). At 2 ps the step collapses to 1e-24 s at ff
* near 1.57 ns on pad_dq, and at 2.5 or 3 ps on the phase source's node, whatever the tolerances,
* gmin or rshunt.
.option method=gear reltol=2e-3 klu abstol=1e-10
.tran 1p {tstop} 0 {max_step} uic
.save v(pad_dq) v(pad_st) v(pad_sc) v(vref) v(amp_dq_p) v(amp_dq_n) v(ck) v(ckb) v(q_rise) v(q_fall)
+ i(vq_term_dq) i(vq_term_strobe) i(vq_vref) i(vd_amp_dq) i(vd_slicers) i(vd_strobe) i(vd_other_amp) i(vd_other_slicers)

.control
set wr_singlescale
set wr_vecnames
run
let t_end = time[length(time) - 1]
print t_end
rusage traniter tranpoints accept rejected
* Resample on the 1 ps grid, because a collapsed step prints equal times.
linearize v(pad_dq) v(pad_st) v(pad_sc) v(vref) v(amp_dq_p) v(amp_dq_n) v(ck) v(ckb) v(q_rise) v(q_fall) i(vq_term_dq) i(vq_term_strobe) i(vq_vref) i(vd_amp_dq) i(vd_slicers) i(vd_strobe) i(vd_other_amp) i(vd_other_slicers)
wrdata read.dat v(pad_dq) v(pad_st) v(pad_sc) v(vref) v(amp_dq_p) v(amp_dq_n) v(ck) v(ckb) v(q_rise) v(q_fall) i(vq_term_dq) i(vq_term_strobe) i(vq_vref) i(vd_amp_dq) i(vd_slicers) i(vd_strobe) i(vd_other_amp) i(vd_other_slicers)
.endc
