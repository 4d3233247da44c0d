* ZQ leg decisions around the calibrated code

* The wrapper includes the corner header, the cells and the ZQ parent, sets wscale and sets code,
* the code that the logic found. Three legs, at code - 1, code and code + 1 with the half-strength
* slice on, decide once with swap low and once with swap high. Each decision follows the logic's
* settling wait of eight word clocks, and clk is high for one word clock.

.param word=1.25n
.param first={8*word}
.param swap_time={first+5*word}
.param second={swap_time+8*word}
.param edge=25p
.param tstop={second+word+100p}

* supplies
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}

* clock and swap from the logic
Vclock clock_source 0 pulse(0 {vdd} {first} {edge} {edge} {word-edge} {second-first})
Vswap swap_source 0 pwl(0 0 {swap_time} 0 {swap_time+edge} {vdd})

* time steps before each clock edge
* A breakpoint 100 ps before each clk edge, so ngspice reaches the edge in short steps.
Vearly early 0 pulse(0 1 {first-100p} 10p 10p 20p {second-first})
Rearly early 0 1k

* one leg with its logic outputs
.subckt zq_leg_bench clock_source swap_source vdd vddq vss params: leg_code=30
Rclock clock_source clk 100
Rswap swap_source swap 100
Xzq zq clk swap out vdd vddq vss bq_zq n={leg_code} half=1
Cload out vss 1f $ synchroniser input and wire
.ends zq_leg_bench

Xbelow clock_source swap_source vdd vddq 0 zq_leg_bench leg_code={code-1}
Xat clock_source swap_source vdd vddq 0 zq_leg_bench leg_code={code}
Xabove clock_source swap_source vdd vddq 0 zq_leg_bench leg_code={code+1}

* start state
* The set-reset latches have no DC solution of their own, so each starts with out low.
.ic v(xbelow.xzq.xcomparator.q)=0 v(xbelow.xzq.xcomparator.qb)={vdd}
.ic v(xat.xzq.xcomparator.q)=0 v(xat.xzq.xcomparator.qb)={vdd}
.ic v(xabove.xzq.xcomparator.q)=0 v(xabove.xzq.xcomparator.qb)={vdd}

* integration
* The comparator bench's settings, which keep the step short through a near-balanced decision.
.option method=gear chgtol=1e-19 reltol=2e-3 rshunt=1e12
.tran 10p {tstop} 0 1n

* pin, reference and decision at each clk edge
.meas tran pin_below_0 find v(xbelow.zq) at={first}
.meas tran ref_below_0 find v(xbelow.xzq.ref) at={first}
.meas tran out_below_0 find v(xbelow.out) at={first+word}
.meas tran pin_below_1 find v(xbelow.zq) at={second}
.meas tran ref_below_1 find v(xbelow.xzq.ref) at={second}
.meas tran out_below_1 find v(xbelow.out) at={second+word}
.meas tran pin_at_0 find v(xat.zq) at={first}
.meas tran ref_at_0 find v(xat.xzq.ref) at={first}
.meas tran out_at_0 find v(xat.out) at={first+word}
.meas tran pin_at_1 find v(xat.zq) at={second}
.meas tran ref_at_1 find v(xat.xzq.ref) at={second}
.meas tran out_at_1 find v(xat.out) at={second+word}
.meas tran pin_above_0 find v(xabove.zq) at={first}
.meas tran ref_above_0 find v(xabove.xzq.ref) at={first}
.meas tran out_above_0 find v(xabove.out) at={first+word}
.meas tran pin_above_1 find v(xabove.zq) at={second}
.meas tran ref_above_1 find v(xabove.xzq.ref) at={second}
.meas tran out_above_1 find v(xabove.out) at={second+word}
.meas tran end_time find time at={tstop}

.control
run
rusage totiter
.endc
