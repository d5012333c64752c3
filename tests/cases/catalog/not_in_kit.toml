[[cell]]
name = "nokit_1"
pins = [
  { name = "A", direction = "input" },
  { name = "Y", direction = "output", function = "!A" },
]
