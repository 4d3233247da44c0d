* ZQ leg and comparator
.subckt bq_zq zq clk swap out vdd vddq vss params: n=30 half=1 rzq=50

* Groups carry m as the driver does, and bq_slice floors an empty group at 1e-3. The leg has 48
* slices and one half-strength slice, two slices in series, which stands in for one of the n
* slices while half is 1.

* pull-up slices at code n, pull-downs off
Xleg_on vss vss zq vddq vss bq_slice m={n-min(half,n)} $ the code's pull-ups, less the one the half slice stands in for
Xleg_off vddq vss zq vddq vss bq_slice m={48-n+min(half,n)} $ the rest of the 48, off, so the pin sees their leakage and drain load

* half-strength slice
Xhalf_on_top vss vss half_on_mid vddq vss bq_slice m={min(half,n)} $ two equal slices in series give half a slice's strength
Xhalf_on_bottom vss vss zq half_on_mid vss bq_slice m={min(half,n)} $ second of the series pair
Xhalf_off_top vddq vss half_off_mid vddq vss bq_slice m={1-min(half,n)} $ the pair's off share, so the leg always holds one pair
Xhalf_off_bottom vddq vss zq half_off_mid vss bq_slice m={1-min(half,n)} $ as Xhalf_off_top

* pad, resistor and reference
* Ideal, because the kit has none: the stated pad load and external resistor, and a VDDQ/2
* divider equal to the bias's.
Cpad zq vss 200f $ stated pad and ESD load
Rzq zq vss {rzq} $ stated external ZQ resistor, 50 ohm
Rtop vddq ref 10k $ equal halves, as the bias's divider
Rbottom ref vss 10k $ equal halves, as the bias's divider

* comparator
Xcomparator zq ref clk swap out vdd vss bq_zqcmp $ pin against VDDQ/2

* wire loads
Cref ref vss {0.15f*wscale}
Chalf_on_mid half_on_mid vss {0.15f*wscale}
Chalf_off_mid half_off_mid vss {0.15f*wscale}
.ends bq_zq
