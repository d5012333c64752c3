[[cell]]
name = "fa_1"
pins = [
  { name = "B", direction = "input" },
  { name = "A", direction = "input" },
  { name = "CIN", direction = "input" },
  { name = "VGND", direction = "ground" },
  { name = "VNB", direction = "pwell" },
  { name = "VPB", direction = "nwell" },
  { name = "VPWR", direction = "power" },
  { name = "COUT", direction = "output", function = "(A&B) | (A&CIN) | (B&CIN)" },
  { name = "SUM", direction = "output", function = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" },
]
