* Made-up cell for the pin capacitance tests: input A is a plain 2 fF capacitor, and Y follows VPWR - A
* through 1 kohm from a controlled source, which draws no current from A
.subckt capacitor_cell A VGND VNB VPB VPWR Y
C1 A VGND 2f
E1 inner VGND VPWR A 1
R1 inner Y 1k
.ends
