* Gain block top level
.include gs_core.spice
.include gs_tail.spice
.include gs_cmfb.spice

.subckt gainstage inp inn outp outn iref range pd vcc gnd
XCORE inp inn outp outn e1 e2 vrc range vcc gnd gs_core
XTAIL e1 e2 iref ibias pd vcc gnd gs_tail
XCMFB inp inn outp outn vrc ctl ctl ibias pd vcc gnd gs_cmfb
.ends gainstage
