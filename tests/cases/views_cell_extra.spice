* ==============================================================================
* views_cell_extra.spice   The LEF test cell with a port that has no pin
* ==============================================================================

.subckt views_cell A B C
.ends
