* -----------------------------------------------------------------------------
* fixture_dac.inc  Photodiode and loads of the TIA with its tuning DAC
* -----------------------------------------------------------------------------
.param idc=0

* photodiode, as for the TIA alone
Cpd     in     0      5p
Dpd     0      in     photodiode
.model photodiode d (is=1e-16 n=1.0 cjo=0.2p)

* device under test and its loads
Xdut    vdd 0 in out outdc code7 code6 code5 code4 code3 code2 code1 code0 tia_dac
Cout    out    0      5p
Coutdc  outdc  0      2p
