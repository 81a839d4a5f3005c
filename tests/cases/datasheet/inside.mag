magic
tech ihp-sg13g2
timestamp 1797716176
<< pwell >>
rect 0 31 50 236
<< metal1 >>
rect 0 -22 50 22
rect 0 524 50 568
<< properties >>
string FIXED_BBOX 0 0 50 546
string LEFclass CORE SPACER
string LEFsite TubSite
string LEFsymmetry X Y
<< end >>
