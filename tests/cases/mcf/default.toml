# Default defect laws of the MCF stage, one case per device and sensing bias.
#
# Sources, cited by title and section:
#   N0, mu_N and sigma_N are those of equation 6 in Table I of "Statistical characterization of time-dependent
#   variability defects using the maximum current fluctuation" (IEEE Transactions on Electron Devices, 2021),
#   section III: its |VGS| = 0.6 V row for near_threshold, 1 V for midpoint and 1.2 V for nominal.
#   The shift law is equation 5 of the same document, applied to log10 of the threshold shift in volts:
#   K = 0.8, a lower mode at 1.5 mV (mu_l = log10 1.5e-3 = -2.82391), an upper mode 10^0.75 times higher
#   (mu_u = -2.07391, the spacing of mu_u and mu_l in its Table I), sigma_l = 0.1 and sigma_u = 0.25.
#   nMOS shifts are scaled by 1.1/3.2, the ratio of eta for nMOS and pMOS in "Trigger-when-charged: a technique
#   for directly measuring RTN and BTI-induced threshold voltage fluctuation under use-Vdd" (IEEE Transactions on
#   Electron Devices, 2019), section III.C, so their mu_l and mu_u are lower by log10(3.2/1.1) = 0.46376.
#   The noise sigma is 0.2 times the current step of the lower mode's median shift at the case's bias.

devices = 500
windows_s = [0.01, 0.1, 1, 10, 50]
sampling_s = 0.001
seed = 20211

[[case]]
device = "sky130_fd_pr__nfet_01v8"
bias = "near_threshold"
K = 0.8
mu_l = -3.287666
sigma_l = 0.1
mu_u = -2.537666
sigma_u = 0.25
N0 = 9.77
mu_N = 4.14
sigma_N = 2.93
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__nfet_01v8"
bias = "midpoint"
K = 0.8
mu_l = -3.287666
sigma_l = 0.1
mu_u = -2.537666
sigma_u = 0.25
N0 = 9.85
mu_N = 1.59
sigma_N = 2.14
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__nfet_01v8"
bias = "nominal"
K = 0.8
mu_l = -3.287666
sigma_l = 0.1
mu_u = -2.537666
sigma_u = 0.25
N0 = 10.37
mu_N = 0.78
sigma_N = 1.84
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__nfet_01v8_lvt"
bias = "near_threshold"
K = 0.8
mu_l = -3.287666
sigma_l = 0.1
mu_u = -2.537666
sigma_u = 0.25
N0 = 9.77
mu_N = 4.14
sigma_N = 2.93
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__nfet_01v8_lvt"
bias = "midpoint"
K = 0.8
mu_l = -3.287666
sigma_l = 0.1
mu_u = -2.537666
sigma_u = 0.25
N0 = 9.85
mu_N = 1.59
sigma_N = 2.14
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__nfet_01v8_lvt"
bias = "nominal"
K = 0.8
mu_l = -3.287666
sigma_l = 0.1
mu_u = -2.537666
sigma_u = 0.25
N0 = 10.37
mu_N = 0.78
sigma_N = 1.84
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__pfet_01v8"
bias = "near_threshold"
K = 0.8
mu_l = -2.823909
sigma_l = 0.1
mu_u = -2.073909
sigma_u = 0.25
N0 = 9.77
mu_N = 4.14
sigma_N = 2.93
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__pfet_01v8"
bias = "midpoint"
K = 0.8
mu_l = -2.823909
sigma_l = 0.1
mu_u = -2.073909
sigma_u = 0.25
N0 = 9.85
mu_N = 1.59
sigma_N = 2.14
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__pfet_01v8"
bias = "nominal"
K = 0.8
mu_l = -2.823909
sigma_l = 0.1
mu_u = -2.073909
sigma_u = 0.25
N0 = 10.37
mu_N = 0.78
sigma_N = 1.84
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__pfet_01v8_hvt"
bias = "near_threshold"
K = 0.8
mu_l = -2.823909
sigma_l = 0.1
mu_u = -2.073909
sigma_u = 0.25
N0 = 9.77
mu_N = 4.14
sigma_N = 2.93
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__pfet_01v8_hvt"
bias = "midpoint"
K = 0.8
mu_l = -2.823909
sigma_l = 0.1
mu_u = -2.073909
sigma_u = 0.25
N0 = 9.85
mu_N = 1.59
sigma_N = 2.14
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__pfet_01v8_hvt"
bias = "nominal"
K = 0.8
mu_l = -2.823909
sigma_l = 0.1
mu_u = -2.073909
sigma_u = 0.25
N0 = 10.37
mu_N = 0.78
sigma_N = 1.84
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__pfet_01v8_lvt"
bias = "near_threshold"
K = 0.8
mu_l = -2.823909
sigma_l = 0.1
mu_u = -2.073909
sigma_u = 0.25
N0 = 9.77
mu_N = 4.14
sigma_N = 2.93
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__pfet_01v8_lvt"
bias = "midpoint"
K = 0.8
mu_l = -2.823909
sigma_l = 0.1
mu_u = -2.073909
sigma_u = 0.25
N0 = 9.85
mu_N = 1.59
sigma_N = 2.14
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__pfet_01v8_lvt"
bias = "nominal"
K = 0.8
mu_l = -2.823909
sigma_l = 0.1
mu_u = -2.073909
sigma_u = 0.25
N0 = 10.37
mu_N = 0.78
sigma_N = 1.84
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__nfet_g5v0d10v5"
bias = "near_threshold"
K = 0.8
mu_l = -3.287666
sigma_l = 0.1
mu_u = -2.537666
sigma_u = 0.25
N0 = 9.77
mu_N = 4.14
sigma_N = 2.93
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__nfet_g5v0d10v5"
bias = "midpoint"
K = 0.8
mu_l = -3.287666
sigma_l = 0.1
mu_u = -2.537666
sigma_u = 0.25
N0 = 9.85
mu_N = 1.59
sigma_N = 2.14
noise_share = 0.2

[[case]]
device = "sky130_fd_pr__nfet_g5v0d10v5"
bias = "nominal"
K = 0.8
mu_l = -3.287666
sigma_l = 0.1
mu_u = -2.537666
sigma_u = 0.25
N0 = 10.37
mu_N = 0.78
sigma_N = 1.84
noise_share = 0.2
