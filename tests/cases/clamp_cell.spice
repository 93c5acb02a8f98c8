* clamp_cell: an input that draws more charge on the rise than on the fall
* ----------------------------------------------------------------------------
* clamp_cell.spice
* Ideal 2 fF input pin with a clamped 1 fF
* ----------------------------------------------------------------------------
* C2 charges through the clamp S1 while A rises and is cut off while A falls,
* so it holds its charge: source A moves (C1 + C2) V on the rise, C1 V on the
* fall. The clamp opens below VT - VH, which leaves 0.5 mV on N.
* Y copies A through an ideal voltage-controlled source, which draws no
* current from A.

.subckt clamp_cell A Y VGND VNB VPB VPWR
C1 A VGND 2f
C2 A N    1f
S1 N VGND N VGND clamp
E1 Y VGND A VGND 1
.model clamp SW(VT=1m VH=0.5m RON=1k ROFF=1e12)
.ends
