* Gain block top level
.include gs_core.spice
.include gs_tail.spice
.include gs_cmfb.spice

.subckt gainstage inp inn outp outn iref range pd vcc gnd
XCORE inp inn outp outn e1 e2 vrc range vcc gnd gs_core
XTAIL e1 e2 iref ibias pd vcc gnd gs_tail
XCMFB inp inn outp outn vrc ctl ctl ibias pd vcc gnd gs_cmfb

* estimated wiring between the blocks
* The pins run about 40 um of Metal3 to the core, the collectors also to the steering
* sources beside it, and each emitter along the 80 tail units below it.
XCI1 inp gnd cparasitic c=10f
XCI2 inn gnd cparasitic c=10f
XCO1 outp gnd cparasitic c=15f
XCO2 outn gnd cparasitic c=15f
XCE1 e1 gnd cparasitic c=40f
XCE2 e2 gnd cparasitic c=40f
.ends gainstage
