* eletia temperature sweep with the DAC to a working point
* -----------------------------------------------------------------------------
* trim_temp.sp  Working point at the corner, reached from the trim's own
* -----------------------------------------------------------------------------
* Run by eletia.trim ahead of each deck with a DC current. It starts from the
* trim search's operating point at 27 C, at the corner's supply, and sweeps
* the temperature to the corner's, so each point starts from the last. At
* -40 C no working point was found from the nodesets, nor by a sweep of the
* photocurrent from the dark. The last point sets every node of the deck
* that follows.
.include ../build/xschem/tia_dac.spice
.include fixture_dac.inc
.include code_static.inc
.include ../build/nodesets/trim_temp.inc

.param sweep_from=27 sweep_to=27 sweep_step=1
.csparam sweep_from={sweep_from} sweep_to={sweep_to} sweep_step={sweep_step}

Vdd     vdd    0      {vdd}
Iph     in     0      dc {idc}

.option method=gear reltol=1e-4
.control
set filetype=ascii
dc temp $&sweep_from $&sweep_to $&sweep_step
write sweep.raw
.endc
.end
