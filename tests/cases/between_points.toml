# Fixed points of the between-points check, in the Liberty's units (ns, pF) at their own corner.
# A random draw of off-grid points (log-uniform on both axes, six per table) at commit 6e5cf8e found
# these three lookups of the written tt_n40C_0v40 library outside 5 % of our own runs, none of them
# near a zero crossing. The draw itself is a score, not a gate; these points stay as cases.

[[case]]
name = "inv_1-a-fall-n40"
cell = "sky130_fd_sc_hd__inv_1"
corner = "tt_n40C_0v40"
related_pin = "A"
output = "Y"
edge = "fall"
transition = 4.8685e7
load = 0.0019821
# run 5.807 ms, lookup 5.434 ms (-6.4 %) at commit 6e5cf8e

[[case]]
name = "nor3_1-b-fall-n40"
cell = "sky130_fd_sc_hd__nor3_1"
corner = "tt_n40C_0v40"
related_pin = "B"
output = "Y"
edge = "fall"
transition = 1.4277e8
load = 0.014694
# run 23.07 ms, lookup 21.61 ms (-6.4 %) at commit 6e5cf8e

[[case]]
name = "nor3_1-c-fall-n40"
cell = "sky130_fd_sc_hd__nor3_1"
corner = "tt_n40C_0v40"
related_pin = "C"
output = "Y"
edge = "fall"
transition = 3.4049e7
load = 0.0073190
# run 8.128 ms, lookup 7.638 ms (-6.0 %) at commit 6e5cf8e

# Drawn at review (seed 20261220, 384 off-grid points at the four CI corners against CI's Liberty
# at e788bc7). The delay is 0.05 of the input transition, and the four table values around it are
# 10.98, 17.49, 0.60 and 10.17 ms.
[[case]]
name = "nor3_1-c-fall-n40-zero-class"
cell = "sky130_fd_sc_hd__nor3_1"
corner = "tt_n40C_0v40"
related_pin = "C"
output = "Y"
edge = "fall"
transition = 1.686e8
load = 0.01864
# run 8.476 ms, lookup 7.694 ms (-9.2 %, 0.46 % of the input transition) at commit e788bc7

# The worst lookup of that review inside a table cell where the delay changes sign.
[[case]]
name = "nor3_1-c-fall-n40-sign-change"
cell = "sky130_fd_sc_hd__nor3_1"
corner = "tt_n40C_0v40"
related_pin = "C"
output = "Y"
edge = "fall"
transition = 1.6569e8
load = 0.012708
# run -11.177 ms, lookup -12.215 ms (-9.3 %, -0.626 % of the input transition) at commit 4c8a6bb

# The middle of a table cell of the tt_025C_0v30 library at commit c2a9210 whose four cell_fall values,
# +22.28, +69.17, -79.34 and -24.72 us, change sign. It is judged by 5 % of the run or 2 ps like every
# other point.
[[case]]
name = "nor3_1-b-fall-0v30-sign-change"
cell = "sky130_fd_sc_hd__nor3_1"
corner = "tt_025C_0v30"
related_pin = "B"
output = "Y"
edge = "fall"
transition = 3.03282e6
load = 0.00093873
# run -807.8 ns, lookup -3152 ns in the sample library of commit c2a9210 (2344 ns off where 40.4 ns
# is allowed)
