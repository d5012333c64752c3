[[cell]]
name = "xnor2_1"
pins = [
  { name = "A", direction = "input" },
  { name = "B", direction = "inout" },
  { name = "Y", direction = "output", function = "(!A&!B) | (A&B)" },
]
