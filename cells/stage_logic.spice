* ==========================================================================
* stage_logic.spice: logic slice of an odd-stage comparator
* ==========================================================================
* The decision latch holds the comparator's decision through the hold
* phase, the reference drivers set the stage's DAC switches while hold is
* high, and the re-latch hands the decision to the correction logic.

.subckt stage_logic outp outn hold t dec mload sload rp rp_b rn rn_b vdd vss
xlatch  outp outn t tbar vdd vss decision_latch
xrelat  t dec mload sload vdd vss relatch
xdrive  t hold rp rp_b rn rn_b vdd vss ref_driver
.ends stage_logic
