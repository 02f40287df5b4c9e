terminals_deck: bench for the terminal check tests
* ------------------------------------------------------------------------------
* terminals_deck.spice    Instance of the small test cell
* ------------------------------------------------------------------------------

XCELL in out clk vdd 0 terminals_cell
.end
