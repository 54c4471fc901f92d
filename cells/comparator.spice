* ==========================================================================
* comparator.spice: stage comparator, threshold Vref/4
* ==========================================================================
* W2/W1 = 0.25: one reference finger against four input fingers.

.subckt comparator inp inn refp refn latch outp outn vdd vss

* ------------------------------------------------------------- input network
* All four devices use 1 um fingers, so narrow-width effects cancel in
* W2/W1. The reference fingers are 7% wider to centre the threshold
* across corners, because the device at VREFN runs only 0.1 V over Vth at
* ss, -40 C and conducts less than its share.
xinp    tailn    inp      vss      vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ input sigma 3 mV
xrefn   tailn    refn     vss      vss  sky130_fd_pr__nfet_01v8  w=1.07  l=0.5  nf=1  ad=0.3103  as=0.3103  pd=2.72  ps=2.72
xinn    tailp    inn      vss      vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xrefp   tailp    refp     vss      vss  sky130_fd_pr__nfet_01v8  w=1.07  l=0.5  nf=1  ad=0.3103  as=0.3103  pd=2.72  ps=2.72

* ------------------------------------------------------------- strobe buffer
* A local buffer gives the switches the same sharp edge whatever the
* load on the latch line.
xbuf1p  strobe_b latch    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbuf1n  strobe_b latch    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbuf2p  strobe   strobe_b vdd      vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xbuf2n  strobe   strobe_b vss      vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1

* ------------------------------------------------------------- latch
xlatn   outn     outp     drainn   vss  sky130_fd_pr__nfet_01v8  w=3    l=0.5  ad=0.87   as=0.87   pd=6.58  ps=6.58   $ area: offset refers 0.5-0.9x to the input
xlatp   outp     outn     drainp   vss  sky130_fd_pr__nfet_01v8  w=3    l=0.5  ad=0.87   as=0.87   pd=6.58  ps=6.58
xloadn  outn     outp     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
xloadp  outp     outn     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------- enable
* The enable switches sit between the latch and the input network, which
* keeps the tails at ground during reset. They are wide so that they leave
* saturation quickly once the charge of drainn and drainp reaches the
* tails, otherwise their own Vth mismatch sets the threshold.
xenn    drainn   strobe   tailn    vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xenp    drainp   strobe   tailp    vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58

* ------------------------------------------------------------- reset
xresn   outn     strobe   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xresp   outp     strobe   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

.ends comparator
