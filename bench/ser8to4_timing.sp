8:4 mux input timing, one pin on the lane's clocks
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rspread=1
.temp 25
.param wscale=1

.include ../spice/bq_ser8to4.sp
.include ../spice/bq_mux4to1.sp
.include ../spice/bq_predrv.sp
.include lane_source.sp

* python -m bulrush.mux_timing bisects the three delays below at each corner. By hand, run the deck
* from bench/ with the kit's BSIM-CMG loaded by osdi in .spiceinit.

* Data edge of each bit group, from the source's rising ck crossing that launches the byte to the
* data source's own crossing. Bits 4 to 7 are latched, 1 to 3 centred on p180, 0 retimed on p270.
.param delay_latch=100p delay_p180=100p delay_p270=100p

* ck period, the source's first rising crossing and the data edge
.param tck=625p tfirst=6p tedge=15p

* The route from the logic is an estimate, 20 um at the flow's signal wire capacitance of
* 0.173 fF/um, because no floorplan places the muxes yet.
.param croute=3.5f

* ZQ code and post-cursor weight of the predriver loads
.param n=30 w=4

Vdd vdd 0 {vdd}
Vss vss 0 0

* Stand-in for the bias block, the loads only need a pull-down rail
Vpd vpd 0 0.45

* Lane clock sources as bench/lane_source.sp makes them, through 50 ohm into its buffers
Vck ck_src vss sin({vdd/2} {vdd/2} 1.6g 0 0 -3.4560)
Vckb ckb_src vss sin({vdd/2} {vdd/2} 1.6g 0 0 176.5440)
Vp0 p0_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 -6.9120)
Vp90 p90_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 -96.9120)
Vp180 p180_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 173.0880)
Vp270 p270_src vss sin({vdd/2} {vdd/2} 3.2g 0 0 83.0880)
Rck ck_src ck_in 50
Rckb ckb_src ckb_in 50
Rp0 p0_src p0_in 50
Rp90 p90_src p90_in 50
Rp180 p180_src p180_in 50
Rp270 p270_src p270_in 50
Xck_lane ck_in ck_lane vdd vss tb_buf2 fins=16
Xckb_lane ckb_in ckb_lane vdd vss tb_buf2 fins=16
Xp0_lane p0_in p0_lane vdd vss tb_buf2 fins=12
Xp90_lane p90_in p90_lane vdd vss tb_buf2 fins=12
Xp180_lane p180_in p180_lane vdd vss tb_buf2 fins=12
Xp270_lane p270_in p270_lane vdd vss tb_buf2 fins=12

* Pin clock buffers as in bench/lane.sp, where ck and ckb also feed the two strobe pins
Xck_pin ck_lane ck vdd vss tb_buf2 fins=12
Xckb_pin ckb_lane ckb vdd vss tb_buf2 fins=12
Xp0_pin p0_lane p0 vdd vss tb_buf2 fins=12
Xp90_pin p90_lane p90 vdd vss tb_buf2 fins=12
Xp180_pin p180_lane p180 vdd vss tb_buf2 fins=12
Xp270_pin p270_lane p270 vdd vss tb_buf2 fins=12
Xck_st ck_lane ck_st vdd vss tb_buf2 fins=12
Xck_sc ck_lane ck_sc vdd vss tb_buf2 fins=12
Xckb_st ckb_lane ckb_st vdd vss tb_buf2 fins=12
Xckb_sc ckb_lane ckb_sc vdd vss tb_buf2 fins=12

* Bytes with 15 ps edges, each bit toggling every byte from the first one on. Bits 0, 1, 3, 4 and 6
* rise on byte 1 and bits 5, 7 and 2 on byte 2, so neighbours move in opposite directions.
Vd0 d0_src vss pulse(0 {vdd} {tfirst+tck+delay_p270-tedge/2} {tedge} {tedge} {tck-tedge} {2*tck})
Vd1 d1_src vss pulse(0 {vdd} {tfirst+tck+delay_p180-tedge/2} {tedge} {tedge} {tck-tedge} {2*tck})
Vd2 d2_src vss pulse(0 {vdd} {tfirst+2*tck+delay_p180-tedge/2} {tedge} {tedge} {tck-tedge} {2*tck})
Vd3 d3_src vss pulse(0 {vdd} {tfirst+tck+delay_p180-tedge/2} {tedge} {tedge} {tck-tedge} {2*tck})
Vd4 d4_src vss pulse(0 {vdd} {tfirst+tck+delay_latch-tedge/2} {tedge} {tedge} {tck-tedge} {2*tck})
Vd5 d5_src vss pulse(0 {vdd} {tfirst+2*tck+delay_latch-tedge/2} {tedge} {tedge} {tck-tedge} {2*tck})
Vd6 d6_src vss pulse(0 {vdd} {tfirst+tck+delay_latch-tedge/2} {tedge} {tedge} {tck-tedge} {2*tck})
Vd7 d7_src vss pulse(0 {vdd} {tfirst+2*tck+delay_latch-tedge/2} {tedge} {tedge} {tck-tedge} {2*tck})

* Each bit through 1 kohm, the output resistance of the flop that drives it, and its route
Rd0 d0_src d0 1k
Rd1 d1_src d1 1k
Rd2 d2_src d2 1k
Rd3 d3_src d3 1k
Rd4 d4_src d4 1k
Rd5 d5_src d5 1k
Rd6 d6_src d6 1k
Rd7 d7_src d7 1k
Cd0 d0 vss {croute}
Cd1 d1 vss {croute}
Cd2 d2 vss {croute}
Cd3 d3 vss {croute}
Cd4 d4 vss {croute}
Cd5 d5 vss {croute}
Cd6 d6 vss {croute}
Cd7 d7 vss {croute}

* Mux under test and its next stage, as in bench/ser_tb.sp
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck ckb p0 p90 p180 p270 q0 q1 q2 q3 vdd vss bq_ser8to4
Xmain q0 q1 q2 q3 p0 p90 p180 p270 dm vdd vss bq_mux4to1
Xpost q0 q1 q2 q3 p90 p180 p270 p0 dp vdd vss bq_mux4to1
Xpd_main dm dp vss vdd pug1 pdg1 vdd vpd vss bq_predrv m={n-w}
Xpd_post dm dp vdd vdd pug2 pdg2 vdd vpd vss bq_predrv m={w}
Xpd_off dm dp vss vss pug3 pdg3 vdd vpd vss bq_predrv m={48-n}
Cdm_route dm vss {48*0.15f*wscale}
Cdp_route dp vss {48*0.15f*wscale}

* Start from zero with uic, as ser_tb.sp does. Bytes 2 to 5 are compared, and the last of them
* leaves the 4:1 muxes' windows about 4.5 ns in.
.option maxstep=1p minbreak=1e-14
.tran 1p 4.7n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ser8to4_timing.txt v(ck) v(p0) v(p90) v(p180) v(p270)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d0_src) v(d1_src) v(d2_src) v(d3_src) v(d4_src) v(d5_src) v(d6_src) v(d7_src)
+ v(q0) v(q1) v(q2) v(q3) v(dm)
.endc
.end
