magic
tech ihp-sg13g2
timestamp 1797716176
<< pwell >>
rect 0 31 50 236
<< metal1 >>
rect 0 -22 50 22
rect 0 524 50 568
