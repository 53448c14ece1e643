* Range switches and their gate buffer
.subckt gs_range e1 e2 rfq rfr rfp rfn range vcc gnd

* gate buffer, sel high in the high range
XMN1 rangeb range gnd gnd sg13_hv_nmos w=2u l=0.45u
XMP1 rangeb range vcc vcc sg13_hv_pmos w=4u l=0.4u
* sel rises slowly, over about 200 ns. Turning the Re switch on draws about 1 pC of
* channel charge from the emitters, and in power-down nothing but the 20 uA bleed of
* gs_tail holds them, so a fast edge lifted the tails to 1.52 V at ff_hot.
XMN2 sel rangeb gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2
XMP2 sel rangeb vcc vcc sg13_hv_pmos w=1u l=5u

* Re switch, on in the high range
* Two branches in parallel, each an NMOS and an rppd segment in opposite order, so the
* branch stays symmetric and half of it is resistor, which halves the switch's own spread.
XMSWA e1 sel swa gnd sg13_hv_nmos w=192u l=0.45u ng=40     ; 12.7 ohm with the gate at vcc
XRSWA swa e2 gnd rppd w=20u l=0.74u                      ; 13.2 ohm
XRSWB e1 swb gnd rppd w=20u l=0.74u
XMSWB swb sel e2 gnd sg13_hv_nmos w=192u l=0.45u ng=40

* Rf switches, on in the low range, between the two halves of each Rf branch
XMF1 rfq sel rfp rfp sg13_hv_pmos w=60u l=0.4u ng=12       ; 176 ohm
XMF2 rfr sel rfn rfn sg13_hv_pmos w=60u l=0.4u ng=12

.ends gs_range
