* Read model edge response of one DQ

* The wrapper includes the corner header, the cells (bq_rx_amp and bq_slicer among them), the
* bench buffer, the phases, the DRAM fixture's transmitter, the terminating pin and a subcircuit
* named channel for the channel under test. It sets n and w, vpd, the data before the step
* (start, 0 or 1), the bit step_bit (a multiple of 4) at which the data steps, tstop and the
* maximum time step max_step. The run starts from its operating point, so the channel starts
* settled.

.param ui=78.125p edge=15p

* supplies
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}

* predriver supply
* Stated ideal source at the bias operating point's VPD, because the fixture has no bias loop of
* its own. The terminating pin's predrivers are static and share it.
Vvpd vpd 0 {vpd}

* phases
Xphases pa pb pc pd vdd 0 model_phases

* held quarter-rate streams
* Bit j goes out in window j mod 4, which opens at j UI. Its stream changes 1.5 UI before, as in
* the write model's step deck.
Vq0 q0_src 0 pwl(0 {start*vdd} {(step_bit-1.5)*ui} {start*vdd} {(step_bit-1.5)*ui+edge} {(1-start)*vdd})
Vq1 q1_src 0 pwl(0 {start*vdd} {(step_bit-0.5)*ui} {start*vdd} {(step_bit-0.5)*ui+edge} {(1-start)*vdd})
Vq2 q2_src 0 pwl(0 {start*vdd} {(step_bit+0.5)*ui} {start*vdd} {(step_bit+0.5)*ui+edge} {(1-start)*vdd})
Vq3 q3_src 0 pwl(0 {start*vdd} {(step_bit+1.5)*ui} {start*vdd} {(step_bit+1.5)*ui+edge} {(1-start)*vdd})
Rq0 q0_src q0_in 100
Rq1 q1_src q1_in 100
Rq2 q2_src q2_in 100
Rq3 q3_src q3_in 100
Xq0 q0_in q0 vdd 0 tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter
Xq1 q1_in q1 vdd 0 tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter
Xq2 q2_in q2 vdd 0 tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter
Xq3 q3_in q3 vdd 0 tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter

* DRAM transmitter
Xtx q0 q1 q2 q3 pa pb pc pd pin vdd vddq vpd 0 dram_tx n={n} w={w}

* channel, lane side at its input
Xchannel pad pin channel

* terminating pin
Xterm pad vdd vddq vpd 0 bq_dq_term n={n}

* bench VREF
Vvref vref_src 0 {0.75*vdd}
Rvref vref_src vref 100 $ stands in for the VREF generator's decoupled output

* DQ input amplifier
Xamp pad vref outp outn vdd 0 bq_rx_amp

* slicer inputs as the amplifier's load
* Both clocks are held low, so the slicers sit in precharge and load the outputs with their input pairs.
Vclk clk_src 0 0
Rclk clk_src clk 100
Xslicer_rise outp outn clk q_rise qb_rise vdd 0 bq_slicer
Xslicer_fall outp outn clk q_fall qb_fall vdd 0 bq_slicer

* hold the stack nodes for the operating point
* These are the write model's holds on the fixture's own driver, for the same reason: at ss and
* -40 °C a node between two off devices ends the operating point in NaN. The transient releases them.
.ic v(xtx.xdrv.xmux_main.w0_s1)=0 v(xtx.xdrv.xmux_main.w0_s2)=0 v(xtx.xdrv.xmux_main.w1_s1)=0 v(xtx.xdrv.xmux_main.w1_s2)=0
.ic v(xtx.xdrv.xmux_main.w2_s1)={vdd} v(xtx.xdrv.xmux_main.w2_s2)=0
.ic v(xtx.xdrv.xmux_main.w3_s1)={(1-start)*vdd} v(xtx.xdrv.xmux_main.w3_s2)={(1-start)*vdd}
.ic v(xtx.xdrv.xmux_main.yn_s1)={start*vdd} v(xtx.xdrv.xmux_main.yn_s2)={start*vdd} v(xtx.xdrv.xmux_main.yn_s3)={start*vdd}
.ic v(xtx.xdrv.xmux_post.w0_s1)=0 v(xtx.xdrv.xmux_post.w0_s2)=0 v(xtx.xdrv.xmux_post.w1_s1)={vdd} v(xtx.xdrv.xmux_post.w1_s2)=0
.ic v(xtx.xdrv.xmux_post.w2_s1)={(1-start)*vdd} v(xtx.xdrv.xmux_post.w2_s2)={(1-start)*vdd}
.ic v(xtx.xdrv.xmux_post.w3_s1)=0 v(xtx.xdrv.xmux_post.w3_s2)=0
.ic v(xtx.xdrv.xmux_post.yn_s1)={start*vdd} v(xtx.xdrv.xmux_post.yn_s2)={start*vdd} v(xtx.xdrv.xmux_post.yn_s3)=0
.ic v(xtx.xdrv.xpredrv_main.main_p)={(1-start)*vdd} v(xtx.xdrv.xpredrv_main.main_n)={(1-start)*vdd}
.ic v(xtx.xdrv.xpredrv_main.post_p)={vdd} v(xtx.xdrv.xpredrv_main.post_n)=0
.ic v(xtx.xdrv.xpredrv_post.main_p)={vdd} v(xtx.xdrv.xpredrv_post.main_n)=0
.ic v(xtx.xdrv.xpredrv_post.post_p)={start*vdd} v(xtx.xdrv.xpredrv_post.post_n)={start*vdd}
.ic v(xtx.xdrv.xpredrv_off.main_p)={(1-start)*vdd} v(xtx.xdrv.xpredrv_off.main_n)={(1-start)*vdd}
.ic v(xtx.xdrv.xpredrv_off.post_p)={vdd} v(xtx.xdrv.xpredrv_off.post_n)=0
.ic v(xtx.xdrv.xpredrv_off.pu_stack)={vdd} v(xtx.xdrv.xpredrv_off.pd_stack)={vdd}

* pick one state of each slicer's output latch
.ic v(q_rise)=0 v(qb_rise)={vdd} v(q_fall)=0 v(qb_fall)={vdd}

.tran 1p {tstop} 0 {max_step}
.option minbreak=1e-14 reltol=2e-3 abstol=1e-10
.save v(pad) v(pin) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
run
linearize v(pad) v(pin) v(outp) v(outn)
wrdata read_step.dat v(pad) v(pin) v(outp) v(outn)
.endc
