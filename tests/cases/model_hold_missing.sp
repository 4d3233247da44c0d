* Step deck holds without a floating stack node

.param ui=78.125p edge=15p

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

.ic v(xpin.xmux_main.w0_s1)=0 v(xpin.xmux_main.w0_s2)=0 v(xpin.xmux_main.w1_s2)=0
.ic v(xpin.xmux_main.w2_s1)={vdd} v(xpin.xmux_main.w2_s2)=0
.ic v(xpin.xmux_main.w3_s1)={(1-start)*vdd} v(xpin.xmux_main.w3_s2)={(1-start)*vdd}
.ic v(xpin.xmux_main.yn_s1)={start*vdd} v(xpin.xmux_main.yn_s2)={start*vdd} v(xpin.xmux_main.yn_s3)={start*vdd}
.ic v(xpin.xmux_post.w0_s1)=0 v(xpin.xmux_post.w0_s2)=0 v(xpin.xmux_post.w1_s1)={vdd} v(xpin.xmux_post.w1_s2)=0
.ic v(xpin.xmux_post.w2_s1)={(1-start)*vdd} v(xpin.xmux_post.w2_s2)={(1-start)*vdd}
.ic v(xpin.xmux_post.w3_s1)=0 v(xpin.xmux_post.w3_s2)=0
.ic v(xpin.xmux_post.yn_s1)={start*vdd} v(xpin.xmux_post.yn_s2)={start*vdd} v(xpin.xmux_post.yn_s3)=0
.ic v(xpin.xpredrv_main.main_p)={(1-start)*vdd} v(xpin.xpredrv_main.main_n)={(1-start)*vdd}
.ic v(xpin.xpredrv_main.post_p)={vdd} v(xpin.xpredrv_main.post_n)=0
.ic v(xpin.xpredrv_post.main_p)={vdd} v(xpin.xpredrv_post.main_n)=0
.ic v(xpin.xpredrv_post.post_p)={start*vdd} v(xpin.xpredrv_post.post_n)={start*vdd}
.ic v(xpin.xpredrv_off.main_p)={(1-start)*vdd} v(xpin.xpredrv_off.main_n)={(1-start)*vdd}
.ic v(xpin.xpredrv_off.post_p)={vdd} v(xpin.xpredrv_off.post_n)=0
.ic v(xpin.xpredrv_off.pu_stack)={vdd} v(xpin.xpredrv_off.pd_stack)={vdd}
