* Two-element chain inside a block, for the nodeset tests
.subckt block vdd vss in out nt
xc vdd vss in out nt chain
XCw out vss cap_cmim w=10u l=10u m=1
.ends

.subckt chain vdd vss a b nt
xe1 vdd vss a n1 nt element
xe2 vdd vss n1 b nt element
.ends

.subckt element vdd vss lo hi nt
XMr lo g hi hi sg13_hv_pmos w=4u l=2u ng=1 m=1
XMb g g hi hi sg13_hv_pmos w=1u l=100u ng=1 m=1
XMs g nt vss vss sg13_hv_nmos w=1u l=33u ng=1 m=1
.ends
