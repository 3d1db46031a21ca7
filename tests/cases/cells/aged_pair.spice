* aged_pair, one nfet and one pfet of the fitted sizes and one nfet of twice the area
.subckt aged_pair GN DN GP DP GW DW VGND VPWR
X0 DN GN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 DP GP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 DW GW VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
Cw0 GN VGND 1e-16
.ends aged_pair
