[[cell]]
name = "xnor2_1"
pins = [
  { name = "A", direction = "input" },
  { name = "B", direction = "input" },
  { name = "Y", direction = "output", function = "(!A&!B) | (A&X)" },
]
