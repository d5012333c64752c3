* cells for the device reader: a plain one, one with a continuation line, one with a resistor
.subckt plain A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt continued A VGND VNB VPB VPWR Y
X0 Y A VGND
+ VNB sky130_fd_pr__nfet_01v8 w=650000u
+ l=150000u
.ends
.subckt tied VGND VPWR HI
XR0 VPWR HI sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
.subckt nested A VGND VNB VPB VPWR Y
X0 A VGND VNB VPB VPWR Y plain
.ends
