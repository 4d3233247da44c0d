* Phases of one model pin

* Sources with 12 ps edges feed the lane's phase buffer through 50 ohm, then the pin's own clock buffer.
* The lane's sources are sines (bench/lane_source.sp), which set no breakpoints; the model's runs
* start from an operating point, which needs every phase at a rail at t = 0, so they keep trapezoids.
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
