* chain inside a block that the deck places
.param idc=1u
Vdd     vdd    0      3.3
Xdut    vdd 0 in out nt block
.include nested.inc
.end
