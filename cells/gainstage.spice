* Gain block top level
.include gs_core.spice
.include gs_tail.spice
.include gs_cmfb.spice

.subckt gainstage inp inn outp outn iref range pd vcc gnd
XCORE inp inn outp outn e1 e2 vrc range vcc gnd gs_core
XTAIL e1 e2 iref ibias track pdlate vcc gnd gs_tail
XCMFB inp inn outp outn vrc ctl ctl ibias track pd pdlate vcc gnd gs_cmfb

* estimated wiring between the blocks
* The drawn blocks carry their own wiring in their extractions. These are the runs between
* them, for gs_cmfb placed above the core with its output pins on its lower edge: about 60 um
* of Metal4 from each output spine of the core to gs_cmfb's pin, and about 80 um from each
* input pin to the core and on to gs_cmfb's sense resistors (area and fringe capacitance of
* the kit's extraction rules, half as much again for crossings). Each emitter runs along the
* 80 tail units below the core, which are not drawn yet.
XCI1 inp gnd cparasitic c=8f
XCI2 inn gnd cparasitic c=8f
XCO1 outp gnd cparasitic c=6f
XCO2 outn gnd cparasitic c=6f
XCE1 e1 gnd cparasitic c=40f
XCE2 e2 gnd cparasitic c=40f
.ends gainstage
