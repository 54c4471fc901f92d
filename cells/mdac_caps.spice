* ==========================================================================
* mdac_caps.spice: one 1.5-bit MDAC capacitor slice
* ==========================================================================
* Stage 1 places two slices in parallel, stages 2 to 6 one. Top plates
* (c0, capm) face the summing node, because they carry the smaller parasitic.

.subckt mdac_caps sp sn b1p b2p bfp b1n b2n bfn

* positive side
xc1p  sp b1p  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2p  sp b2p  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfpa sp bfp  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfpb sp bfp  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* negative side
xc1n  sn b1n  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2n  sn b2n  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfna sn bfn  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfnb sn bfn  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends mdac_caps
