* ==========================================================================
* decision_latch.spice: set-reset latch that holds a comparator's decision
* ==========================================================================
* t goes high when outn falls (the comparator fired) and low when outp
* falls; tbar is its complement. The latch keeps the decision while the
* comparator resets.

.subckt decision_latch outp outn t tbar vdd vss

* Inverters keep the latch state off the comparator outputs. A NAND latch
* loads one output more than the other, depending on the last decision,
* and that shifted the threshold by tens of millivolts. The inverters have
* weak pull-ups, so the common dip of both outputs to about VDD - |Vtp|
* before they split still reads as high.
xsetp   set            outn      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsetn   set            outn      vss            vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ low threshold
xclrp   clear          outp      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclrn   clear          outp      vss            vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ low threshold

* NOR-style cross-coupled pair: set pulls tbar low, clear pulls t low.
xtp1    t_up           clear     vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtp2    t              tbar      t_up           vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtn1    t              clear     vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtn2    t              tbar      vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtbp1   tbar_up        set       vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtbp2   tbar           t         tbar_up        vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtbn1   tbar           set       vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtbn2   tbar           t         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------- wire loads
cwset         set       0  1f
cwclear       clear     0  1f
cwt           t         0  2f
cwtbar        tbar      0  1f
cwtup         t_up      0  0.5f
cwtbarup      tbar_up   0  0.5f

.ends decision_latch
