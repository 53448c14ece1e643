* Range switches and their gate buffer
.subckt gs_range e1 e2 inp inn rfp rfn range vcc gnd

* gate buffer, sel high in the high range
XMN1 rangeb range gnd gnd sg13_hv_nmos w=2u l=0.45u
XMP1 rangeb range vcc vcc sg13_hv_pmos w=4u l=0.4u
XMN2 sel rangeb gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2      ; drives about 0.6 pF of switch gates
XMP2 sel rangeb vcc vcc sg13_hv_pmos w=16u l=0.4u ng=4

* Re switch, on in the high range
XMSW e1 sel e2 gnd sg13_hv_nmos w=174u l=0.45u ng=40        ; 14 ohm with the gate at vcc, from the calculator

* Rf switches, on in the low range
* Each body sits on the rfp or rfn side, so the n-well capacitance hangs off the
* switched segment rather than the input.
XMF1 inp sel rfp rfp sg13_hv_pmos w=100u l=0.4u ng=20       ; 105 ohm, about a quarter of the branch
XMF2 inn sel rfn rfn sg13_hv_pmos w=100u l=0.4u ng=20

.ends gs_range
