* chain placed by the deck, with its top end set by the deck
Vdd     vdd    0      3.3
Xc      vdd 0 in c nt chain
.nodeset v(c)=2.25
.include direct.inc
.end
