* ==========================================================================
* trim_mux8.spice: 8:1 NMOS tree of the offset trim
* ==========================================================================
* The inputs stay under 0.7 V at every corner, so NMOS alone passes them.
* Nothing but a trim plate is charged through the tree, and it settles in a
* few nanoseconds, so every device is a narrow one that keeps the junction
* load small.

.subckt trim_mux8 out in0 in1 in2 in3 in4 in5 in6 in7 s0 s0_b s1 s1_b s2 s2_b vss

* ------------------------------------------------------------ first bit
xm0a  in0  s0_b  m01  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0b  in1  s0    m01  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0c  in2  s0_b  m23  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0d  in3  s0    m23  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0e  in4  s0_b  m45  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0f  in5  s0    m45  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0g  in6  s0_b  m67  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0h  in7  s0    m67  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------- second bit
xm1a  m01  s1_b  m03  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1b  m23  s1    m03  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1c  m45  s1_b  m47  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1d  m67  s1    m47  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------ third bit
xm2a  m03  s2_b  out  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2b  m47  s2    out  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------- wire loads
cwm01  m01  0 0.5f
cwm23  m23  0 0.5f
cwm45  m45  0 0.5f
cwm67  m67  0 0.5f
cwm03  m03  0 1f
cwm47  m47  0 1f
cwout  out  0 2f

.ends trim_mux8
