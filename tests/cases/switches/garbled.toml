[[device]]
name = "sky130_fd_pr__pfet_01v8"
length = 0.15
widths = [0.5, 1.5, 4, 12

[scope.ci]
switches = [{ device = "sky130_fd_pr__pfet_01v8", width = 4 }]
