model_mismatch: separate cap_cmim DAC units with mismatch
* ------------------------------------------------------------------------------
* model_mismatch.spice    Unit capacitor spread for the model
* ------------------------------------------------------------------------------

* The model bench writes units.spice with one unit and its ammeter per line,
* at the unit size of the DAC netlist as simulated, and runs this deck with
* the corner's capacitor library in its mismatch section and a fixed seed.
* Each instance sets mm_ok=1 and draws its own value.

VDRIVE DRIVE 0 DC 0 AC 1
.include units.spice

.control
set filetype=ascii
ac lin 1 1meg 1meg
write units.raw
quit
.endc

.end
