* ==========================================================================
* lulpipe_bench.inc: supply, references, bias and clocks of the benches
* ==========================================================================
* PHI1 is high from 2.2 ns to 49.8 ns of each period and PHI2 from 52.2 ns
* to 99.8 ns, so each gap is 2 ns between the ends of the 0.2 ns edges.

.param vcm_level = 1.0

* supply
vvdd vdd 0 {vdd}

* references
vvrefp vrefp_src 0 1.25
vvrefn vrefn_src 0 0.75
vvcm   vcm_src   0 {vcm_level}
rrefp  vrefp_src vrefp 20
rrefn  vrefn_src vrefn 20
rvcm   vcm_src   vcm   20
iibias 0 ibias 10u

* clocks
vphi1 phi1_src 0 pulse(0 {vdd} 2n 0.2n 0.2n 47.6n 100n)
vphi2 phi2_src 0 pulse(0 {vdd} 52n 0.2n 0.2n 47.6n 100n)
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50
