lulpipe decap: capacitance of the reference decoupling at each level
* ==========================================================================
* decap.sp: reference decoupling capacitance at 0.75, 1.0 and 1.25 V
* ==========================================================================
* The four devices of one reference, sized as in lulpipe.spice, with their
* gates on a 20 ohm source at each reference level. Capacitance is read at
* 1 MHz from the gate current.

vsrc src 0 dc 0.75 ac 1
rsrc src gate 20
xd1 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xd2 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xd3 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xd4 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6

.control
set num_threads=1
alter vsrc dc = 0.75
ac lin 1 1meg 1meg
let decap_vrefn_pf = -imag(i(vsrc)) / (2 * pi * 1e6) * 1e12
echo "decap_vrefn_pf = $&decap_vrefn_pf"
alter vsrc dc = 1.0
ac lin 1 1meg 1meg
let decap_vcm_pf = -imag(i(vsrc)) / (2 * pi * 1e6) * 1e12
echo "decap_vcm_pf = $&decap_vcm_pf"
alter vsrc dc = 1.25
ac lin 1 1meg 1meg
let decap_vrefp_pf = -imag(i(vsrc)) / (2 * pi * 1e6) * 1e12
echo "decap_vrefp_pf = $&decap_vrefp_pf"
.endc
.end
