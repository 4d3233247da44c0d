* Threshold shift of a drawn transistor against its nominal copy

* The wrapper includes the corner header, the nominal shift and the drawn shift_drawn.

* gates swept together, drains at 50 mV
Vgate g 0 0
Vnominal d_nominal 0 0.05
Vdrawn d_drawn 0 0.05
Xnominal d_nominal g 0 shift m=2
Xdrawn d_drawn g 0 shift_drawn m=2

.control
let vt_nominal = 1
let vt_drawn = 1
dc vgate 0 0.7 1m
meas dc vt_nominal when i(vnominal)=-2u
meas dc vt_drawn when i(vdrawn)=-2u
echo "vt_nominal = $&vt_nominal"
echo "vt_drawn = $&vt_drawn"
.endc
