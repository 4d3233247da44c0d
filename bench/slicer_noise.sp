* Slicer noise from decisions on a small swept input

* The wrapper includes the corner header and the cells and sets wscale, density (the input pair's
* differential input-referred noise density in V^2/Hz, from slicer_noise_pair.sp), step (the
* input step between neighbouring slicers) and cycles. python -m bulrush.noise writes it as
* slicer_noise_run.sp in its run folder, where you can rerun it with ngspice -b.

.param period=156.25p
.param common={0.75*vdd}
.param tstop={(cycles+0.25)*period}

* Noise window and spacing
* The decision follows its input only from about 2 ps before to 8 ps after the slicer's clk
* crosses VDD/2. Outside that window, 2 ps input pulses at tt, ss and ff moved it by about 1% of a
* steady input's effect each, and white noise there adds less than 1% of the variance. Each cycle
* gets noise in the window, placed by the crossing of a short run without noise, and none
* elsewhere, because every PWL corner is a breakpoint that costs four or five time steps.
* The points are spaced 0.5 ps and joined by straight lines, so each source's density is flat
* within 1 dB up to 380 GHz. Over the earlier fixture slicer's noise bandwidth of 70 to 130 GHz
* the straight lines lost about 1% of the variance. The resized slicer decides over 90 to 190 GHz
* (schematic, build/slicer/noise_ss and noise_ff), still well below the 1 dB point, where the
* loss is larger and has not been measured.
.param before=2p
.param after=8p
.param spacing=0.5p
.csparam vdd={vdd}
.csparam period={period}
.csparam cycles={cycles}
.csparam tstop={tstop}
.csparam density={density}
.csparam before={before}
.csparam after={after}
.csparam spacing={spacing}

* supplies and shared sources
* The clock source rises through VDD/2 at a quarter period, a sine so that it sets no breakpoints.
Vvdd vdd 0 {vdd}
Vclock clock_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 -90)
Vref ref_source 0 {common}

* one slicer with its clock buffer, sources and noise
.subckt noise_bench clock_source ref_source vdd vss params: level=0
Rclock clock_source drive 50
Nfirst_p mid drive vdd vdd pmos_lvt l=20n nfin=3 $ light load on the source resistor
Nfirst_n mid drive vss vss nmos_lvt l=20n nfin=3 $ light load on the source resistor
Nlast_p clk mid vdd vdd pmos_lvt l=20n nfin=4 $ the strobe receiver's output driver
Nlast_n clk mid vss vss nmos_lvt l=20n nfin=4 $ the strobe receiver's output driver
Cmid mid vss {0.15f*wscale}

* input through the matched line's 25 ohm, VREF through the lane's 100 ohm and 100 fF
* The noise sources sit at the slicer's in and vref pins, which drive only the pair's gates, so
* each stands for one device's input-referred noise.
Vin source_in vss {common+level}
Rin source_in in_quiet 25
Vnoise_in in_quiet in pwl(0 0 1 0)
Rref ref_source ref_quiet 100
Cref ref_quiet vss 100f
Vnoise_ref ref_quiet ref pwl(0 0 1 0)

* q and qb unloaded, as in the DRAM end fixture
Xslicer in ref clk q qb vdd vss bq_slicer
.ends noise_bench

* thirteen slicers, six steps either side of VREF
Xlevel0 clock_source ref_source vdd 0 noise_bench level={-6*step}
Xlevel1 clock_source ref_source vdd 0 noise_bench level={-5*step}
Xlevel2 clock_source ref_source vdd 0 noise_bench level={-4*step}
Xlevel3 clock_source ref_source vdd 0 noise_bench level={-3*step}
Xlevel4 clock_source ref_source vdd 0 noise_bench level={-2*step}
Xlevel5 clock_source ref_source vdd 0 noise_bench level={-1*step}
Xlevel6 clock_source ref_source vdd 0 noise_bench level=0
Xlevel7 clock_source ref_source vdd 0 noise_bench level={1*step}
Xlevel8 clock_source ref_source vdd 0 noise_bench level={2*step}
Xlevel9 clock_source ref_source vdd 0 noise_bench level={3*step}
Xlevel10 clock_source ref_source vdd 0 noise_bench level={4*step}
Xlevel11 clock_source ref_source vdd 0 noise_bench level={5*step}
Xlevel12 clock_source ref_source vdd 0 noise_bench level={6*step}

* start state
* The set-reset latches have no DC solution of their own and start with q low. Left to the DC
* solution, they sat between the rails, and at ff the first decision collapsed the time step.
.ic v(xlevel0.q)=0 v(xlevel0.qb)={vdd}
.ic v(xlevel1.q)=0 v(xlevel1.qb)={vdd}
.ic v(xlevel2.q)=0 v(xlevel2.qb)={vdd}
.ic v(xlevel3.q)=0 v(xlevel3.qb)={vdd}
.ic v(xlevel4.q)=0 v(xlevel4.qb)={vdd}
.ic v(xlevel5.q)=0 v(xlevel5.qb)={vdd}
.ic v(xlevel6.q)=0 v(xlevel6.qb)={vdd}
.ic v(xlevel7.q)=0 v(xlevel7.qb)={vdd}
.ic v(xlevel8.q)=0 v(xlevel8.qb)={vdd}
.ic v(xlevel9.q)=0 v(xlevel9.qb)={vdd}
.ic v(xlevel10.q)=0 v(xlevel10.qb)={vdd}
.ic v(xlevel11.q)=0 v(xlevel11.qb)={vdd}
.ic v(xlevel12.q)=0 v(xlevel12.qb)={vdd}

.option method=gear reltol=2e-3 abstol=1e-10 klu
.save v(clock_source) v(ref_source) v(xlevel6.clk)
+ v(xlevel0.q) v(xlevel1.q) v(xlevel2.q) v(xlevel3.q) v(xlevel4.q) v(xlevel5.q) v(xlevel6.q)
+ v(xlevel7.q) v(xlevel8.q) v(xlevel9.q) v(xlevel10.q) v(xlevel11.q) v(xlevel12.q)
+ v(xlevel0.source_in) v(xlevel1.source_in) v(xlevel2.source_in) v(xlevel3.source_in) v(xlevel4.source_in)
+ v(xlevel5.source_in) v(xlevel6.source_in) v(xlevel7.source_in) v(xlevel8.source_in) v(xlevel9.source_in)
+ v(xlevel10.source_in) v(xlevel11.source_in) v(xlevel12.source_in)

.control
set wr_singlescale
set wr_vecnames

* Find the clk edge
* The second cycle's crossing, with the noise sources still at zero
let pre_stop = 1.5 * period
let half = vdd / 2
tran 2p $&pre_stop 0 2p
meas tran crossing when v(xlevel6.clk)=$&half rise=2
let window_start = crossing - 1.25 * period - before
let window_length = before + after
print crossing
print window_start
print window_length

* Draw the noise
* Every source gets its own PWL, built as time and value pairs in one vector. A point's rms is
* sqrt(density / 2 / (2 spacing)), so the two sources of a slicer add up to the pair's density
* at low frequency. The first and last point of each window are zero.
set rndseed=1
let intervals = floor(window_length / spacing + 0.5)
let count = 2 * cycles * (intervals + 1)
let position = vector(count)
let pair = floor(position / 2)
let odd = position - 2 * pair
let cycle = floor(pair / (intervals + 1))
let sample = pair - cycle * (intervals + 1)
let moment = (cycle + 0.25) * period + window_start + sample * spacing
let inside = (sample gt 0) * (sample lt intervals)
let point_rms = sqrt(density / 2 / (2 * spacing))
let drawn = 0
let square_sum = 0
foreach level 0 1 2 3 4 5 6 7 8 9 10 11 12
  foreach side in ref
    let draw = sgauss(position) * odd * inside
    let drawn = drawn + mean(odd * inside) * count
    let square_sum = square_sum + mean(draw * draw) * count
    let values = (1 - odd) * moment + point_rms * draw
    alter @v.xlevel{$level}.vnoise_{$side}[pwl] = values
  end
end
let drawn_rms = point_rms * sqrt(square_sum / drawn)
print point_rms
print drawn_rms
print drawn
print spacing

* Run
* Outside the window the circuit sets the step, up to 2 ps. At 3 ps the step collapsed at ff, and
* at 5 ps at tt.
tran 2p $&tstop 0 2p
let end_time = time[length(time) - 1]
print end_time
rusage traniter tranpoints accept rejected
linearize
wrdata slicer_noise.dat v(clock_source) v(ref_source) v(xlevel6.clk)
+ v(xlevel0.q) v(xlevel1.q) v(xlevel2.q) v(xlevel3.q) v(xlevel4.q) v(xlevel5.q) v(xlevel6.q)
+ v(xlevel7.q) v(xlevel8.q) v(xlevel9.q) v(xlevel10.q) v(xlevel11.q) v(xlevel12.q)
+ v(xlevel0.source_in) v(xlevel1.source_in) v(xlevel2.source_in) v(xlevel3.source_in) v(xlevel4.source_in)
+ v(xlevel5.source_in) v(xlevel6.source_in) v(xlevel7.source_in) v(xlevel8.source_in) v(xlevel9.source_in)
+ v(xlevel10.source_in) v(xlevel11.source_in) v(xlevel12.source_in)
echo "slicer_noise: done"
.endc
