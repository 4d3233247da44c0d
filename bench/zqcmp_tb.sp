* ZQ comparator offset and resolution

* The wrapper includes the corner header and the cells and sets wscale. Two comparators run side
* by side, one with swap low and one with swap high. Each is clocked as the logic clocks it: one
* word clock high, and the input moved in the second word clock after each decision, eight word
* clocks before the next.

.param word=1.25n
.param period={11*word}
.param first={8*word}
.param edge=25p
.param search_range=32m
.param search_decisions=9
.param resolution={search_range/2^search_decisions}
.param probe_start={first+(search_decisions-1)*period+2*word}
.param search_end={first+search_decisions*period}
.param decisions={search_decisions+5}
.param tstop={first+(decisions-1)*period+word+100p}

* supplies
Vvdd vdd 0 {vdd}

* clock and update window
Vclock clock_source 0 pulse(0 {vdd} {first} {edge} {edge} {word-edge} {period})
Vwindow window 0 pulse(0 1 {first+2*word} 10p 10p {word-10p} {period})

* time steps before each clock edge
* The pulses mark a breakpoint 100 ps before each clk edge, so ngspice reaches the edge in short
* steps. A step of up to 1 ns straight onto the edge made Newton fail at every smaller step.
Vearly early 0 pulse(0 1 {first-100p} 10p 10p 20p {period})
Rearly early 0 1k

* probes around the search result
* Five decisions two search steps either side (below, above, above, below, below), so that
* either decision follows either one before it.
Vprobe probe 0 pwl(0 0
+ {probe_start} 0 {probe_start+word} {-2*resolution}
+ {probe_start+1*period} {-2*resolution} {probe_start+1*period+word} {2*resolution}
+ {probe_start+2*period} {2*resolution} {probe_start+2*period+word} {2*resolution}
+ {probe_start+3*period} {2*resolution} {probe_start+3*period+word} {-2*resolution}
+ {probe_start+4*period} {-2*resolution} {probe_start+4*period+word} {-2*resolution})

* one comparator with its sources
* The search halves its step after each decision, from half the range, and moves the input down
* after a decision that the pin is above the reference. It stops before the probes.
.subckt zqcmp_bench clock_source window probe vdd vss params: swap=0
Rclock clock_source clk 100
Vswap swap_source vss pwl(0 0 {first/2} 0 {first/2+edge} {swap*vdd})
Rswap swap_source swap_in 100
Bsearch vss servo i={1p*search_range*pow(0.5, floor((time-first)/period)+1)/word*v(window)
+ *u(search_end-time)*(1-2*(swap+(1-2*swap)*u(v(out)-vdd/2)))}
Cservo servo vss 1p
Bzq zq_source vss v={vdd/2+v(servo)+v(probe)}
Rzq zq_source zq 25 $ the 50 ohm resistor beside a balanced leg
Cpad zq vss 200f $ pad load of the ZQ pin
Vref ref_source vss {vdd/2}
Rref ref_source ref 5k $ source impedance of the 10 kohm divider
Xcomparator zq ref clk swap_in out vdd vss bq_zqcmp
Cload out vss 1f $ synchroniser input and wire
.ends zqcmp_bench

Xstraight clock_source window probe vdd 0 zqcmp_bench swap=0
Xswapped clock_source window probe vdd 0 zqcmp_bench swap=1

* start state
* The set-reset latches have no DC solution of their own, so both start with out low. The search
* nodes have no DC path at all.
.ic v(xstraight.xcomparator.q)=0 v(xstraight.xcomparator.qb)={vdd} v(xstraight.servo)=0
.ic v(xswapped.xcomparator.q)=0 v(xswapped.xcomparator.qb)={vdd} v(xswapped.servo)=0

* integration
* A charge tolerance far below the default, so the step stays short while a near-balanced latch
* slowly leaves its metastable point. With the default, and with 1e-17 C under the trapezoidal
* rule, the step grew there until Newton failed at every smaller step, at ss, ff and on mismatch
* samples.
.option method=gear chgtol=1e-19 reltol=2e-3 rshunt=1e12
.tran 10p {tstop} 0 1n
.save v(clock_source) v(xstraight.zq) v(xstraight.ref) v(xstraight.out) v(xswapped.zq) v(xswapped.ref) v(xswapped.out)
.control
set wr_singlescale
set wr_vecnames
run
linearize v(clock_source) v(xstraight.zq) v(xstraight.ref) v(xstraight.out) v(xswapped.zq) v(xswapped.ref) v(xswapped.out)
wrdata zqcmp.dat v(clock_source) v(xstraight.zq) v(xstraight.ref) v(xstraight.out) v(xswapped.zq) v(xswapped.ref) v(xswapped.out)
rusage totiter
.endc
