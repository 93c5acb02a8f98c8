* capacitor_cell: an ideal input capacitance and a buffered copy of its input
* ----------------------------------------------------------------------------
* capacitor_cell.spice
* Ideal 2 fF input pin for the capacitance check
* ----------------------------------------------------------------------------
* Y copies A through an ideal voltage-controlled source, which draws no
* current from A, so the charge of source A is the capacitor's alone

.subckt capacitor_cell A Y VGND VNB VPB VPWR
C1 A VGND 2f
E1 Y VGND A VGND 1
.ends
