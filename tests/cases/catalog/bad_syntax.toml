[[cell]]
name = "fa_1"
pins = [
  { name = "A", direction = "input" },
