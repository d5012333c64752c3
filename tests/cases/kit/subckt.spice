* two subcircuits, one with a continuation line and a parameter
.subckt first A B VGND VPWR Y
M1 Y A VGND VGND nfet w=1 l=0.15
.ends
.SUBCKT second A1 A2
+ VGND VPWR
+Y w=1
R1 A1 Y 1k
.ends
