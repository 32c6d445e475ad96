magic
tech ihp-sg13g2
timestamp 1700000000
use element  xe1
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 100 100
use element  xe2
timestamp 1700000000
transform 1 0 200 0 1 0
box 0 0 100 100
<< labels >>
rlabel metal3 0 0 10 10 0 a
port 1 nsew
rlabel metal3 100 0 110 10 0 n1
rlabel metal3 200 0 210 10 0 b
port 2 nsew
<< end >>
