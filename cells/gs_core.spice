* Drawn core: feedback pair and range switches
.include gs_pair.spice
.include gs_range.spice

.subckt gs_core inp inn outp outn e1 e2 vrc range vcc gnd
XPAIR inp inn outp outn e1 e2 rfp rfn rfq rfr vrc gnd gs_pair
XRANGE e1 e2 rfq rfr rfp rfn range vcc gnd gs_range
.ends gs_core
