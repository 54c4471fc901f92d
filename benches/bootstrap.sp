lulpipe bootstrap: boosted gate-source voltage at the end of the phase
* ==========================================================================
* bootstrap.sp: boosted gate of the stage 1 input switch
* ==========================================================================
* 10 uA is forced through the sampling switches of the positive side, so
* the on-resistance of the 4 um load is the drop across them over that
* current. The force returns to a level above the input, which keeps the
* bottom plates out of forward bias while the switches are open.

.param ncycles = 5
.param tstop   = {ncycles * 100n}
* ncycles is repeated in the control block, which cannot read .param.

* --------------------------------------------------------------- devices
xbsp vinp gsp ph ph_b vdd 0 bootstrap
xbsn vinn gsn ph ph_b vdd 0 bootstrap

xsw vinp vinn outp outn vcmi vcmi platep platep platep platen platen platen
+ vcmi vrefp vrefn gsp gsn off off off off on off on off on off on vdd 0
+ mdac_switches m=2

* ---------------------------------------------------------------- levels
vvdd   vdd       0 {vdd}
vinp   vinp_src  0 1.25
vinn   vinn_src  0 0.75
rinp   vinp_src  vinp  50
rinn   vinn_src  vinn  50
vvrefp vrefp_src 0 1.25
vvrefn vrefn_src 0 0.75
vvcmi  vcmi_src  0 0.25
vout   out_src   0 1.0
rrefp  vrefp_src vrefp 20
rrefn  vrefn_src vrefn 20
rvcmi  vcmi_src  vcmi  20
routp  out_src   outp  50
routn  out_src   outn  50

* idle gates of the feedback, top-plate and reference switches
voff   off 0 0
von    on  0 {vdd}

* forced current
vforcep forcep 0 1.35
vforcen forcen 0 0.65
rforcep forcep platep 10k
rforcen forcen platen 10k

* ----------------------------------------------------------------- clock
* ph is high from 52.2 ns to 99.8 ns of each period, as PHI2.
vph  ph_src  0 pulse(0 {vdd} 52n 0.2n 0.2n 47.6n 100n)
vphb phb_src 0 pulse({vdd} 0 52n 0.2n 0.2n 47.6n 100n)
rph  ph_src  ph   50
rphb phb_src ph_b 50

.tran 0.05n {tstop}

.control
set num_threads=1
save vinp gsp platep forcep
run

* ============================================================ end of phase
let ncycles = 5
let tend = (ncycles - 1) * 100e-9 + 99.7e-9
let unset = 1e30
let gate_end = unset
let src_end = unset
let plate_end = unset
let force_end = unset
meas tran gate_end find v(gsp) at=$&tend
meas tran src_end find v(vinp) at=$&tend
meas tran plate_end find v(platep) at=$&tend
meas tran force_end find v(forcep) at=$&tend
if gate_end gt 1e29 or src_end gt 1e29 or plate_end gt 1e29 or force_end gt 1e29
  echo "ERROR: a measure at the end of the phase failed"
  quit 1
end

let vgs_end_v = gate_end - src_end
let current = (force_end - plate_end) / 10e3
let ron_ohm = (plate_end - src_end) / current
echo "src $&src_end V, forced current $&current A"
echo "vgs_end_v = $&vgs_end_v"
echo "ron_ohm = $&ron_ohm"
.endc
.end
