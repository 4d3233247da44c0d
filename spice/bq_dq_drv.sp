* One pin from the 4:1 muxes to the pad
.subckt bq_dq_drv q0 q1 q2 q3 pa pb pc pd pad dm dp vdd vddq vpd vss params: n=30 w=0

* main and post taps
* The post mux takes the phases rotated by one, so it sends each bit one UI after the main mux.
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
