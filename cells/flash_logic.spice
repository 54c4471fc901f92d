* ==========================================================================
* flash_logic.spice: logic slice of a flash comparator
* ==========================================================================
* The flash drives no reference switches: its decisions only go through
* the re-latch to the correction logic, with the odd stages.

.subckt flash_logic outp outn t dec mload sload vdd vss
xlatch  outp outn t tbar vdd vss decision_latch
xrelat  t dec mload sload vdd vss relatch
.ends flash_logic
