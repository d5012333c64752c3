[[cell]]
name = "xnor2_1"
