[[cell]]
name = "fa_1"
pins = [
  { name = "A", direction = "input" },
  { name = "CIN", direction = "input" },
  { name = "VGND", direction = "ground" },
  { name = "VNB", direction = "pwell" },
  { name = "VPB", direction = "nwell" },
  { name = "VPWR", direction = "power" },
  { name = "COUT", direction = "output", function = "(A&CIN)" },
  { name = "SUM", direction = "output", function = "(A&!CIN) | (!A&CIN)" },
]
