magic
tech ihp-sg13g2
timestamp 1797716176
<< pwell >>
rect 0 31 150 236
<< metal1 >>
rect 0 -22 150 22
rect 0 524 150 568
<< properties >>
string FIXED_BBOX 0 0 150 546
string LEFclass CORE
string LEFsite TubSite
string LEFsymmetry X Y
string outside_condition drawn below L 0.60/0.50 um
<< end >>
