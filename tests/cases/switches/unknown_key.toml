[[device]]
name = "sky130_fd_pr__pfet_01v8"
length = 0.15
widths = [4]
width = 4

[scope.ci]
switches = [{ device = "sky130_fd_pr__pfet_01v8", width = 4 }]
