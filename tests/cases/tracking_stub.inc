* ==========================================================================
* tracking_stub.inc: stage 1 stand-in with a known held error
* ==========================================================================
* Samples the ideal input at the 50% point of each PHI2 source fall plus
* dly, decides as stage 1 would and holds 2 vin - D Vref plus
* c0 + c1 vin + c3 vin^3. The test sets dly, c0, c1 and c3.

.param w = {2 * 3.141592653589793 * 1.84meg}
.func vs(t) {0.5 * sin(w * (floor(t / 100n) * 100n - 0.1n + dly))}
.func dec(t) {(vs(t) > -0.125) + (vs(t) > 0.125) - 1}
.func held(t) {2 * vs(t) - dec(t) * 0.5 + c0 + c1 * vs(t) + c3 * vs(t) * vs(t) * vs(t)}

.subckt pairstub vdd
bt1 t1 0 v = {vdd * (vs(time) > -0.125)}
bt2 t2 0 v = {vdd * (vs(time) > 0.125)}
.ends

.subckt front_end vdd vss vinp vinn vrefp vrefn vcm ibias phi1 phi2
+ out1p out1n dec0 dec1 dec2 dec3
xpair1 vdd pairstub
bop out1p 0 v = {1 + 0.5 * held(time)}
bon out1n 0 v = {1 - 0.5 * held(time)}
rl1 vinp  0 1meg
rl2 vinn  0 1meg
rl3 ibias 0 10k
rl4 phi1  0 1meg
rl5 phi2  0 1meg
rl6 vcm   0 1meg
rd0 dec0  0 1meg
rd1 dec1  0 1meg
rd2 dec2  0 1meg
rd3 dec3  0 1meg
.ends
