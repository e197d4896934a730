* Inverters of our own for the device-table tests. Their pfet is the kit's sky130_fd_pr__pfet_01v8 at
* W 0.55 um, a flavour that none of the CI sample's seven cells instantiates. The second inverter has
* a blank line between its transistors, as a netlist written by hand may.
.subckt small_inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=550000u l=150000u
.ends

.subckt small_inv_spaced A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u

X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=550000u l=150000u
.ends
