[[cell]]
pins = [
  { name = "A", direction = "input" },
  { name = "Y", direction = "output", function = "A" },
]
