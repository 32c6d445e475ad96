* eletia trim operating point
* -----------------------------------------------------------------------------
* trim_op.sp  Operating point of the TIA with its DAC at one code
* -----------------------------------------------------------------------------
* Run by eletia.trim at 27 C and 3.3 V for each code of the trim search. The
* search after the first code sets every node from the last operating point,
* which saves the gmin stepping of a start from the generated nodesets.
.include ../build/xschem/tia_dac.spice
.include fixture_dac.inc
.include code_static.inc
.include ../build/nodesets/trim_op.inc

Vdd     vdd    0      {vdd}
Iph     in     0      dc {idc}

.option method=gear reltol=1e-4
.control
set filetype=ascii
op
write op.raw
.endc
.end
