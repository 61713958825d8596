* ==============================================================================
* views_cell.spice         Ports of the cells of the LEF tests
* ==============================================================================
* views_other is in no GDS of the tests.

.subckt views_cell A B
.ends

.subckt views_other A B
.ends
