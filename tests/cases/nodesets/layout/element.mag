magic
tech ihp-sg13g2
timestamp 1700000000
<< labels >>
rlabel metal3 0 0 10 10 0 lo
rlabel metal3 0 20 10 30 0 hi
rlabel metal3 0 40 10 50 0 g
<< end >>
