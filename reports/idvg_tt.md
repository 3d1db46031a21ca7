# Id-Vg tables at tt, 25 C

Written by `apex-drift idvg --corner tt` at commit 39bc98896eee with ngspice-45. Each table sweeps |Vg| from 0 to the nominal |Vgs| in 1 mV steps at |Vds| = 0.1 V. Vth is extrapolated to zero current along the tangent at the point of maximum gm. Currents are in uA and gm in uS.

| Device | W/L (um) | Vth (V) | Bias | Vg (V) | Id | gm | gm at Vdd |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_pr__nfet_01v8 | 0.65/0.15 | 0.7863 | near_threshold | 0.8863 | 8.7365 | 76.066 | 37.749 |
| sky130_fd_pr__nfet_01v8 | 0.65/0.15 | 0.7863 | midpoint | 1.3431 | 43.8038 | 63.210 | 37.749 |
| sky130_fd_pr__nfet_01v8 | 0.65/0.15 | 0.7863 | nominal | 1.8000 | 66.4890 | 37.749 | 37.749 |
| sky130_fd_pr__nfet_01v8_lvt | 0.42/0.15 | 0.6912 | near_threshold | 0.7912 | 5.6658 | 52.313 | 21.208 |
| sky130_fd_pr__nfet_01v8_lvt | 0.42/0.15 | 0.6912 | midpoint | 1.2956 | 30.1792 | 39.212 | 21.208 |
| sky130_fd_pr__nfet_01v8_lvt | 0.42/0.15 | 0.6912 | nominal | 1.8000 | 45.3277 | 21.208 | 21.208 |
| sky130_fd_pr__pfet_01v8 | 0.42/0.15 | 0.7604 | near_threshold | 0.8604 | 1.2905 | 9.653 | 6.191 |
| sky130_fd_pr__pfet_01v8 | 0.42/0.15 | 0.7604 | midpoint | 1.3302 | 6.5559 | 10.567 | 6.191 |
| sky130_fd_pr__pfet_01v8 | 0.42/0.15 | 0.7604 | nominal | 1.8000 | 10.5385 | 6.191 | 6.191 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 0.9098 | near_threshold | 1.0098 | 3.1273 | 24.462 | 15.543 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 0.9098 | midpoint | 1.4049 | 14.1332 | 26.482 | 15.543 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 0.9098 | nominal | 1.8000 | 22.5652 | 15.543 | 15.543 |
| sky130_fd_pr__pfet_01v8_lvt | 0.42/0.35 | 0.5489 | near_threshold | 0.6489 | 1.3733 | 5.335 | 4.695 |
| sky130_fd_pr__pfet_01v8_lvt | 0.42/0.35 | 0.5489 | midpoint | 1.2245 | 5.4239 | 8.029 | 4.695 |
| sky130_fd_pr__pfet_01v8_lvt | 0.42/0.35 | 0.5489 | nominal | 1.8000 | 9.3774 | 4.695 | 4.695 |
| sky130_fd_pr__nfet_g5v0d10v5 | 0.42/0.5 | 0.8365 | near_threshold | 0.9365 | 1.1921 | 9.905 | 2.244 |
| sky130_fd_pr__nfet_g5v0d10v5 | 0.42/0.5 | 0.8365 | midpoint | 2.9683 | 17.2522 | 4.836 | 2.244 |
| sky130_fd_pr__nfet_g5v0d10v5 | 0.42/0.5 | 0.8365 | nominal | 5.0000 | 24.0303 | 2.244 | 2.244 |
