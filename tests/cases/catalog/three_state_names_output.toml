[[cell]]
name = "ebufn_4"
pins = [
  { name = "A", direction = "input" },
  { name = "TE_B", direction = "input" },
  { name = "Z", direction = "output", function = "A", three_state = "Z" },
]
