* eletia photocurrent sweep to a working point
* -----------------------------------------------------------------------------
* sweep.sp  Working point reached by a sweep of the photocurrent
* -----------------------------------------------------------------------------
* Run by eletia.smallsignal ahead of a small-signal deck with a DC current.
* The sweep starts in the dark, where the chord is zero, so its nodesets
* hold, and each point starts from the last. Its last point sets every node
* of the deck that follows. The tuning current moves with the photocurrent
* from its base value to the deck's own: at -40 C and 3.0 V no working point
* was found in the dark with the doubled current of the 2 uA range.
.include ../build/xschem/tia.spice
.include fixture.inc
.include ../build/nodesets/sweep.inc

.param sweep_end=1u sweep_step=50n tune_on=0
.csparam sweep_end={sweep_end} sweep_step={sweep_step}

Vdd     vdd    0      {vdd}
* Linear sources: with behavioural ones the first point at -40 C fell back to
* a transient run. level carries the photocurrent in volts per ampere.
Vlevel  level  0      dc 0
Gph     in     0      level  0  1
Itrack  vdd    itune  {itune_base}
Gtrack  vdd    itune  level  0  {(itune - itune_base) / sweep_end}

.option method=gear reltol=1e-4
.control
set filetype=ascii
dc Vlevel 0 $&sweep_end $&sweep_step
write sweep.raw
.endc
.end
