* One pin into the 8 dB channel

* This file is the body of the bench. In front of it you need the corner's models and .temp,
* .param vdd and rspread, the cells, spice/bq_dq_drv.sp, spice/bq_dq_tx.sp, spice/bq_bias.sp, bench/lane_source.sp,
* channel/ch8db.sp, .param n and w, and the bias operating point as .ic lines. python -m
* bulrush.edges writes that front file as pin_edges_run.sp in its run folder, which you can
* rerun there with ngspice -b pin_edges_run.sp.

.param wscale=1

* supplies, the pin on its own sources
vvdd vdd 0 {vdd}
vd_pin vdd_pin 0 {vdd}
vq_pin vddq_pin 0 {vdd}
vd_bias vdd_bias 0 {vdd}
vq_bias vddq_bias 0 {vdd}
vvddq_dram vddq_dram 0 {vdd}

* 3.2 GHz phases and the 1.6 GHz clock pair, as the lane source makes them
Vp0 p0_src 0 pulse(0 {vdd} 0p 12p 12p 144.25p 312.5p)
Vp90 p90_src 0 pulse(0 {vdd} 78.125p 12p 12p 144.25p 312.5p)
Vp180 p180_src 0 pulse({vdd} 0 0p 12p 12p 144.25p 312.5p)
Vp270 p270_src 0 pulse({vdd} 0 78.125p 12p 12p 144.25p 312.5p)
Vck ck_src 0 pulse(0 {vdd} 0 12p 12p 300.5p 625p)
Vckb ckb_src 0 pulse({vdd} 0 0 12p 12p 300.5p 625p)

* clocks through 50 ohm into bench buffers
Rp0 p0_src p0_in 50
Rp90 p90_src p90_in 50
Rp180 p180_src p180_in 50
Rp270 p270_src p270_in 50
Rck ck_src ck_in 50
Rckb ckb_src ckb_in 50
Xp0 p0_in p0 vdd 0 tb_buf2 fins=12
Xp90 p90_in p90 vdd 0 tb_buf2 fins=12
Xp180 p180_in p180 vdd 0 tb_buf2 fins=12
Xp270 p270_in p270 vdd 0 tb_buf2 fins=12
Xck ck_in ck vdd 0 tb_buf2 fins=12
Xckb ckb_in ckb vdd 0 tb_buf2 fins=12

* Bytes of a 64-bit clock-and-run pattern, d0 first, repeated every 5 ns:
* 11111111 00000000 10101000 00111110 01111110 11000010 00000110 11110000
* It holds runs of eight, isolated bits after long runs, and two rising and two falling edges
* with four or more equal bits on both sides, on which the edge times are taken. Each byte
* changes 115 ps after ck rises, where the lane's word source changes it, with 15 ps edges.
Vd0 d0_src 0 pwl(0p {vdd} 740p {vdd} 755p 0 1365p 0 1380p {vdd} 1990p {vdd} 2005p 0 3240p 0 3255p {vdd} 3865p {vdd} 3880p 0 4490p 0 4505p {vdd} 5000p {vdd}) r=0
Vd1 d1_src 0 pwl(0p {vdd} 740p {vdd} 755p 0 2615p 0 2630p {vdd} 3865p {vdd} 3880p 0 4490p 0 4505p {vdd} 5000p {vdd}) r=0
Vd2 d2_src 0 pwl(0p {vdd} 740p {vdd} 755p 0 1365p 0 1380p {vdd} 3240p {vdd} 3255p 0 4490p 0 4505p {vdd} 5000p {vdd}) r=0
Vd3 d3_src 0 pwl(0p {vdd} 740p {vdd} 755p 0 1990p 0 2005p {vdd} 3240p {vdd} 3255p 0 4490p 0 4505p {vdd} 5000p {vdd}) r=0
Vd4 d4_src 0 pwl(0p 0 115p 0 130p {vdd} 740p {vdd} 755p 0 1365p 0 1380p {vdd} 3240p {vdd} 3255p 0 5000p 0) r=0
Vd5 d5_src 0 pwl(0p 0 115p 0 130p {vdd} 740p {vdd} 755p 0 1990p 0 2005p {vdd} 3240p {vdd} 3255p 0 3865p 0 3880p {vdd} 4490p {vdd} 4505p 0 5000p 0) r=0
Vd6 d6_src 0 pwl(0p 0 115p 0 130p {vdd} 740p {vdd} 755p 0 1990p 0 2005p {vdd} 4490p {vdd} 4505p 0 5000p 0) r=0
Vd7 d7_src 0 pwl(0p 0 115p 0 130p {vdd} 740p {vdd} 755p 0 5000p 0) r=0

* bytes through 100 ohm into bench buffers
Rd0 d0_src d0_in 100
Rd1 d1_src d1_in 100
Rd2 d2_src d2_in 100
Rd3 d3_src d3_in 100
Rd4 d4_src d4_in 100
Rd5 d5_src d5_in 100
Rd6 d6_src d6_in 100
Rd7 d7_src d7_in 100
Xd0 d0_in d0 vdd 0 tb_buf2 fins=4
Xd1 d1_in d1 vdd 0 tb_buf2 fins=4
Xd2 d2_in d2 vdd 0 tb_buf2 fins=4
Xd3 d3_in d3 vdd 0 tb_buf2 fins=4
Xd4 d4_in d4 vdd 0 tb_buf2 fins=4
Xd5 d5_in d5 vdd 0 tb_buf2 fins=4
Xd6 d6_in d6 vdd 0 tb_buf2 fins=4
Xd7 d7_in d7 vdd 0 tb_buf2 fins=4

* pin under test
xdq d0 d1 d2 d3 d4 d5 d6 d7 ck ckb p0 p90 p180 p270 pad dm dp vdd_pin vddq_pin vpd 0 bq_dq_tx n={n} w={w}

* shared bias, trim code 0, out of cal
iref ibias 0 10u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
xbias vddq_bias trim0 trim1 trim2 trim3 trim4 trim5 0 ibias vpd mid sense vdd_bias 0 bq_bias

* channel and DRAM pin
xch pad dram ch8db
cdram dram 0 250f $ stated DRAM pin load
rdram dram vddq_dram 50 $ stated termination to VDDQ

* Merge breakpoints closer than 10 fs, because the PWL and T-line edges otherwise meet
* within rounding and the step collapses.
.option minbreak=1e-14
.tran 1p 12n 0 1p uic
.save v(dram) v(pad) v(vpd) v(dm) v(xdq.xdrv.pug_main) v(xdq.xdrv.pdg_main)

.control
set wr_singlescale
set wr_vecnames
run
let t_end = time[length(time) - 1]
print t_end
* Resample on the 1 ps grid, because a collapsed step prints equal times.
linearize v(dram) v(pad) v(vpd) v(dm) v(xdq.xdrv.pug_main) v(xdq.xdrv.pdg_main)
wrdata pin_edges.dat v(dram) v(pad) v(vpd) v(dm) v(xdq.xdrv.pug_main) v(xdq.xdrv.pdg_main)
.endc
