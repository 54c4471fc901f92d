* ==========================================================================
* even_logic.spice: logic slice of an even-stage comparator
* ==========================================================================
* As stage_logic without the re-latch: an even stage decides at the start
* of its hold and the correction captures its decision at the rise of
* PHI1, half a period later, so dec only buffers the latch. It is taken
* from tbar through one inverter, which also loads both latch outputs
* alike.

.subckt even_logic outp outn hold t dec rp rp_b rn rn_b vdd vss
xlatch  outp outn t tbar vdd vss decision_latch
xdrive  t hold rp rp_b rn rn_b vdd vss ref_driver
xdecp   dec            tbar      vdd            vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  $ as the re-latch's output stage
xdecn   dec            tbar      vss            vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
cwdec   dec 0 3f
.ends even_logic
