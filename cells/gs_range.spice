* Range switches and their gate buffer
.subckt gs_range e1 e2 inp inn rfp rfn range vcc gnd

* gate buffer, sel high in the high range
XMN1 rangeb range gnd gnd sg13_hv_nmos w=2u l=0.45u
XMP1 rangeb range vcc vcc sg13_hv_pmos w=4u l=0.4u
XMN2 sel rangeb gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2      ; drives about 0.6 pF of switch gates
XMP2 sel rangeb vcc vcc sg13_hv_pmos w=16u l=0.4u ng=4

* Re switch, on in the high range
* Two branches in parallel, each an NMOS and an rppd segment in opposite order, so the
* branch stays symmetric and half of it is resistor, which halves the switch's own spread.
XMSWA e1 sel swa gnd sg13_hv_nmos w=192u l=0.45u ng=40     ; 12.7 ohm with the gate at vcc
XRSWA swa e2 gnd rppd w=20u l=0.71u                       ; 12.7 ohm
XRSWB e1 swb gnd rppd w=20u l=0.71u
XMSWB swb sel e2 gnd sg13_hv_nmos w=192u l=0.45u ng=40

* Rf switches, on in the low range
* Each body sits on the rfp or rfn side, so the n-well capacitance hangs off the
* switched segment rather than the input.
XMF1 inp sel rfp rfp sg13_hv_pmos w=100u l=0.4u ng=20       ; 105 ohm, about a quarter of the branch
XMF2 inn sel rfn rfn sg13_hv_pmos w=100u l=0.4u ng=20

.ends gs_range
