# Fixed points of etacurve check lut beside its seeded ones, each found in review. Each lies in the
# first Vds interval at 125 C, where BSIM4's Cgs of pfet_01v8_hvt rises from below zero at Vsd = 0
# along a ridge that moves about 40 mV in Vsg per 5 mV of Vsd, finer than the tables' 5 mV steps.
# Each point is the worst of its device on a grid of Vsg 0 to 0.5875 V in 12.5 mV steps and Vsd
# 0.5 to 12.5 mV, among points whose Cgs is at least 1 % of Cgg.

[[point]]
name = "pfet_w1000_cgs_ridge"
device = "sky130_fd_pr__pfet_01v8_hvt__w1000_l150"
temperature = 125
vgs = 0.3125
vds = 0.0015
reason = "review of the device tables, L3: Cgs 7.10 aF in the table against 8.08 aF (-12.1 %)"

[[point]]
name = "pfet_w420_cgs_ridge"
device = "sky130_fd_pr__pfet_01v8_hvt__w420_l150"
temperature = 125
vgs = 0.3
vds = 0.0015
reason = "review of the device tables, L3: Cgs 2.70 aF in the table against 3.19 aF (-15.3 %)"

[[point]]
name = "pfet_w640_cgs_ridge"
device = "sky130_fd_pr__pfet_01v8_hvt__w640_l150"
temperature = 125
vgs = 0.3
vds = 0.0015
reason = "review of the device tables, L3: Cgs 6.97 aF in the table against 6.28 aF (+11.0 %)"

[[point]]
name = "pfet_w750_cgs_ridge"
device = "sky130_fd_pr__pfet_01v8_hvt__w750_l150"
temperature = 125
vgs = 0.3
vds = 0.0015
reason = "review of the device tables, L3: Cgs 6.08 aF in the table against 5.35 aF (+13.7 %)"

[[point]]
name = "nfet_w650_strong_first_interval"
device = "sky130_fd_pr__nfet_01v8__w650_l150"
temperature = -40
vgs = 1.7875
vds = 0.001
reason = "review of the device tables, L1: with the Vds = 0 column from BSIM4's gds the table gave +17.9 % at Vgs 1.80 V and Vds 1 mV"
