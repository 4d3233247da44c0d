* Model pin from the held 8:4 outputs to the pad

* The same blocks as bq_dq_tx without its 8:4 mux, so a bench can hold the mux outputs itself.
.subckt model_pin q0 q1 q2 q3 pa pb pc pd pad dm dp vdd vddq vpd vss params: n=30 w=0

* main and post taps
Xmux_main q0 q1 q2 q3 pa pb pc pd dm vdd vss bq_mux4to1
Xmux_post q0 q1 q2 q3 pb pc pd pa dp vdd vss bq_mux4to1

* predriver groups
Xpredrv_main dm dp vss vdd pug_main pdg_main vdd vpd vss bq_predrv m={n-w}
Xpredrv_post dm dp vdd vdd pug_post pdg_post vdd vpd vss bq_predrv m={w}
Xpredrv_off dm dp vss vss pug_off pdg_off vdd vpd vss bq_predrv m={48-n}

* slice groups
Xslice_main pug_main pdg_main pad vddq vss bq_slice m={n-w}
Xslice_post pug_post pdg_post pad vddq vss bq_slice m={w}
Xslice_off pug_off pdg_off pad vddq vss bq_slice m={48-n}

* pad and ESD
Cpad pad vss 200f $ stated pad and ESD load
.ends

* 3.2 GHz phases of one pin
* Sources with 12 ps edges feed the lane's phase buffer through 50 ohm, then the pin's own clock buffer.
.subckt model_phases pa pb pc pd vdd vss
Vp0 p0_src vss pulse(0 {vdd} 0p 12p 12p 144.25p 312.5p)
Vp90 p90_src vss pulse(0 {vdd} 78.125p 12p 12p 144.25p 312.5p)
Vp180 p180_src vss pulse({vdd} 0 0p 12p 12p 144.25p 312.5p)
Vp270 p270_src vss pulse({vdd} 0 78.125p 12p 12p 144.25p 312.5p)
Rp0 p0_src p0_in 50
Rp90 p90_src p90_in 50
Rp180 p180_src p180_in 50
Rp270 p270_src p270_in 50
Xp0 p0_in p0 vdd vss tb_buf2 fins=12
Xp90 p90_in p90 vdd vss tb_buf2 fins=12
Xp180 p180_in p180 vdd vss tb_buf2 fins=12
Xp270 p270_in p270 vdd vss tb_buf2 fins=12
Xpa p0 pa vdd vss tb_buf2 fins=12
Xpb p90 pb vdd vss tb_buf2 fins=12
Xpc p180 pc vdd vss tb_buf2 fins=12
Xpd p270 pd vdd vss tb_buf2 fins=12
.ends
