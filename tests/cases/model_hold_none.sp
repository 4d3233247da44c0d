* Step deck sources without holds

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

