# A pair of adder4 for the design tests: b[0] ripples the carry of 0xF + 1 out to the scalar cout.
[[pair]]
name = "carry"
about = "b[0] ripples the carry of 0xF + 1 out to cout"
first = "a=0xF,b=0x0,sub=0"
toggle = "b[0]"
output = "cout"
