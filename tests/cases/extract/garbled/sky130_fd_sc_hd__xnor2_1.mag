magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 zz 40
<< end >>
