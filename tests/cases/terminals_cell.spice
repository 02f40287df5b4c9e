* ------------------------------------------------------------------------------
* terminals_cell.spice    Small cell for the terminal check tests
* ------------------------------------------------------------------------------

.subckt terminals_cell IN OUT CLK VDD VSS
XSWITCH OUT GATE IN VSS sg13_lv_nmos w=1u l=0.13u  $ gate is boosted
XPULL   GATE CLK MID VSS
+ sg13_lv_nmos w=1u l=0.13u
XLOAD   OUT VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
XCAP    GATE IN cap_cmim w=5u l=5u
XWIRE   GATE VSS cparasitic c=2f
.ends terminals_cell
