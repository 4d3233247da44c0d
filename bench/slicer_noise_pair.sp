* Slicer input pair noise density while it decides

* The wrapper includes the corner header and sets pair_fins, pair_length, tail_fins and
* tail_length from the bq_slicer cell. python -m bulrush.noise writes it as
* slicer_noise_pair_run.sp in its run folder, where you can rerun it with ngspice -b.

* Operating point of the decision
* The slicer has no DC state that decides, so the pair and its tail are biased here on their own.
* The decision takes its input in the first 5 to 10 ps after clk crosses VDD/2, while node_p and
* node_n fall from VDD to about 0.3 V with the pair in saturation and the tail near 0.1 V. The
* drains are therefore held at VDD - 0.2 V, the middle of that fall, with clk at VDD and both
* gates at VREF. At tt the density is 8.8 nV/rtHz with the drains at VDD - 0.05 V and 11.1 nV/rtHz
* at VDD - 0.4 V. Inductors hold the drains at DC and leave them free at every analysis frequency.
.param common={0.75*vdd}
.param drain={vdd-0.2}

* supplies and bias
Vclk clk 0 {vdd}
Vin gate_p 0 dc {common} ac 1
Vref gate_n 0 {common}
Vdrain drain 0 {drain}
Lload_p drain drain_p 1
Lload_n drain drain_n 1

* pair and clocked tail as sized in the cell
Ntail tail clk 0 0 nmos_lvt l={tail_length} nfin={tail_fins}
Nin_p drain_p gate_p tail 0 nmos_lvt l={pair_length} nfin={pair_fins}
Nin_n drain_n gate_n tail 0 nmos_lvt l={pair_length} nfin={pair_fins}

* noise across the pair's outputs, referred to the input
* KLU stops the noise analysis, so the default sparse solver is set.
.option sparse
.noise v(drain_p,drain_n) vin dec 10 1k 1T

.control
set wr_singlescale
set wr_vecnames
op
print v(tail) v(drain_p) @nin_p[gm] @nin_p[ids] @nin_p[vdssat]
run
setplot noise1
wrdata slicer_noise_pair.dat inoise_spectrum
echo "slicer_noise_pair: done"
.endc
