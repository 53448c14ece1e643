* Range switches and their gate buffer
.subckt gs_range e1 e2 inp inn rfp rfn range vcc gnd

* gate buffer, sel is high in the high range
XMN1 rangeb range gnd gnd sg13_hv_nmos w=2u l=0.45u
XMP1 rangeb range vcc vcc sg13_hv_pmos w=4u l=0.4u
XMN2 sel rangeb gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2
XMP2 sel rangeb vcc vcc sg13_hv_pmos w=16u l=0.4u ng=4

* Re switch, on in the high range
XMSW e1 sel e2 gnd sg13_hv_nmos w=174u l=0.45u ng=40

* Rf switches, on in the low range; body on the source side keeps the
* n-well capacitance off the input
XMF1 inp sel rfp rfp sg13_hv_pmos w=100u l=0.4u ng=20
XMF2 inn sel rfn rfn sg13_hv_pmos w=100u l=0.4u ng=20

.ends gs_range
