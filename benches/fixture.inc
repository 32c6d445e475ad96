* -----------------------------------------------------------------------------
* fixture.inc  Photodiode, tuning current and loads of the TIA
* -----------------------------------------------------------------------------
.param idc=0

* tuning current, drawn from the supply
* Above 1.5 uA it is doubled, as the 2 uA code of the DAC does on chip. The
* source loses its current below 0.2 V of headroom, as a mirror output
* would, so that a supply ramp from 0 V does not force the node. A deck that
* feeds the tuning line itself sets tune_on to 0.
.param itune_base=0.25u tune_on=1
.param itune={idc > 1.5u ? 2 * itune_base : itune_base}
Btune   vdd    itune  i = {tune_on * itune} * tanh(max(v(vdd, itune), 0) / 0.1)

* photodiode: 5 pF with its junction, current source set by the deck
* A plain junction model clamps in as a real photodiode would, and adds
* about 0.12 pF at 1.3 V of reverse bias. Without any junction capacitance,
* and with the kit's antenna diode, supply-ramp transients stalled.
Cpd     in     0      5p
Dpd     0      in     photodiode
.model photodiode d (is=1e-16 n=1.0 cjo=0.2p)

* device under test and its loads
* pbias_dac, the bias core's gate line to the DAC, stays open. The nodeset
* generator reaches the core's gate only inside the TIA, so it is set here.
Xdut    vdd 0 in itune out outdc pbias_dac tia
.nodeset v(pbias_dac)={vdd - 1.1}
Cout    out    0      5p
Coutdc  outdc  0      2p
