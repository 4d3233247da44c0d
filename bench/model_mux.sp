* Model 4:1 mux window timing

* The wrapper includes the corner header, the cells, the bias parent, the bench buffer, the pin
* and its phases (bq_dq_drv.sp and model_pin.sp), and a subcircuit named channel for the channel under test. It
* sets n, the trim bits trim_b0 to trim_b5 (0 or 1), the bit swap_bit (a multiple of 4) at which
* the clock pattern changes phase, tstop, the maximum time step max_step, and the bias's
* operating point as .nodeset lines.

.param ui=78.125p edge=15p

* supplies and reference current
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}
Vvdd_bias vdd_bias 0 {vdd}
Vvddq_bias vddq_bias 0 {vdd}
Iref ibias 0 10u

* trim bits and cal, each through a source resistor
Vtrim0 trim0_src 0 {trim_b0*vdd}
Vtrim1 trim1_src 0 {trim_b1*vdd}
Vtrim2 trim2_src 0 {trim_b2*vdd}
Vtrim3 trim3_src 0 {trim_b3*vdd}
Vtrim4 trim4_src 0 {trim_b4*vdd}
Vtrim5 trim5_src 0 {trim_b5*vdd}
Rtrim0 trim0_src trim0 100
Rtrim1 trim1_src trim1 100
Rtrim2 trim2_src trim2 100
Rtrim3 trim3_src trim3 100
Rtrim4 trim4_src trim4 100
Rtrim5 trim5_src trim5 100
Rcal cal 0 100

* shared bias
Xbias vddq_bias trim0 trim1 trim2 trim3 trim4 trim5 cal ibias vpd mid sense vdd_bias 0 bq_bias

* phases
Xphases pa pb pc pd vdd 0 model_phases

* held 8:4 outputs, 1010 and then 0101
* Each stream changes 1.5 UI before its window opens, as in the step bench, so every window sends
* a rising edge in one pattern and a falling edge in the other.
Vq0 q0_src 0 pwl(0 {vdd} {(swap_bit-1.5)*ui} {vdd} {(swap_bit-1.5)*ui+edge} 0)
Vq1 q1_src 0 pwl(0 0 {(swap_bit-0.5)*ui} 0 {(swap_bit-0.5)*ui+edge} {vdd})
Vq2 q2_src 0 pwl(0 {vdd} {(swap_bit+0.5)*ui} {vdd} {(swap_bit+0.5)*ui+edge} 0)
Vq3 q3_src 0 pwl(0 0 {(swap_bit+1.5)*ui} 0 {(swap_bit+1.5)*ui+edge} {vdd})
Rq0 q0_src q0_in 100
Rq1 q1_src q1_in 100
Rq2 q2_src q2_in 100
Rq3 q3_src q3_in 100
Xq0 q0_in q0 vdd 0 tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter
Xq1 q1_in q1 vdd 0 tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter
Xq2 q2_in q2 vdd 0 tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter
Xq3 q3_in q3 vdd 0 tb_buf2 fins=3 $ as strong as the 8:4 mux's 3-fin output inverter

* pin under test, no post-cursor
Xpin q0 q1 q2 q3 pa pb pc pd pad dm dp vdd vddq vpd 0 bq_dq_drv n={n} w=0

* channel and DRAM pin
Xchannel pad dram channel
Cdram dram 0 250f $ stated DRAM pin load
Rterm dram vddq 50 $ stated termination to VDDQ

* hold the stack nodes for the operating point
* At ss models and -40 °C a node between two off devices, or one reached only through a device
* passing a weak level, is held by almost nothing, and Newton ends in NaN. These nodes are held at
* their levels for the phases at t = 0 (pa and pb low, pc and pd high) and the 1010 pattern, so
* dm starts low and dp high. ngspice holds them during the operating point alone, and the
* transient releases them. The mux stacks switch before the first edge that is measured, and a
* predriver node that still floats sits behind a device held off.
.ic v(xpin.xmux_main.w0_s1)=0 v(xpin.xmux_main.w0_s2)=0 v(xpin.xmux_main.w1_s1)=0 v(xpin.xmux_main.w1_s2)=0
.ic v(xpin.xmux_main.w2_s1)={vdd} v(xpin.xmux_main.w2_s2)=0
.ic v(xpin.xmux_main.w3_s1)={vdd} v(xpin.xmux_main.w3_s2)={vdd}
.ic v(xpin.xmux_main.yn_s1)=0 v(xpin.xmux_main.yn_s2)=0 v(xpin.xmux_main.yn_s3)=0
.ic v(xpin.xmux_post.w0_s1)=0 v(xpin.xmux_post.w0_s2)=0 v(xpin.xmux_post.w1_s1)={vdd} v(xpin.xmux_post.w1_s2)=0
.ic v(xpin.xmux_post.w2_s1)=0 v(xpin.xmux_post.w2_s2)=0
.ic v(xpin.xmux_post.w3_s1)=0 v(xpin.xmux_post.w3_s2)=0
.ic v(xpin.xmux_post.yn_s1)={vdd} v(xpin.xmux_post.yn_s2)={vdd} v(xpin.xmux_post.yn_s3)=0
.ic v(xpin.xpredrv_main.main_p)={vdd} v(xpin.xpredrv_main.main_n)={vdd}
.ic v(xpin.xpredrv_main.post_p)={vdd} v(xpin.xpredrv_main.post_n)=0
.ic v(xpin.xpredrv_post.main_p)={vdd} v(xpin.xpredrv_post.main_n)=0
.ic v(xpin.xpredrv_post.post_p)={vdd} v(xpin.xpredrv_post.post_n)={vdd}
.ic v(xpin.xpredrv_off.main_p)={vdd} v(xpin.xpredrv_off.main_n)={vdd}
.ic v(xpin.xpredrv_off.post_p)={vdd} v(xpin.xpredrv_off.post_n)=0
.ic v(xpin.xpredrv_off.pu_stack)={vdd} v(xpin.xpredrv_off.pd_stack)={vdd}

.tran 1p {tstop} 0 {max_step}
* Loosen the tolerances to the lane's, because with the op-amp's constant-gm reference the
* operating point of this deck at ff fails at the default reltol of 1e-3.
.option minbreak=1e-14 reltol=2e-3 abstol=1e-10
.save v(pad) v(dm) v(pa)
.control
set wr_singlescale
set wr_vecnames
run
linearize v(pad) v(dm) v(pa)
wrdata model_mux.dat v(pad) v(dm) v(pa)
.endc
