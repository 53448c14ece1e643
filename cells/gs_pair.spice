* Shunt-series feedback pair
.include gs_pair_array.spice

.subckt gs_pair inp inn outp outn e1 e2 rfp rfn rfq rfr vrc gnd

* Q1, Q2
* Each side is 40 units of Nx=1 at 0.2 mA. The kit draws its 10 % area spread once per
* instance, so the count sets the pair's share of the offset (about 0.9 mV at 85 C).
XQ1 outp inp e1 gnd gs_pair_side
XQ2 outn inn e2 gnd gs_pair_side

* collector loads, 220 ohm
* A larger Rc brings the output resistance up towards the input's, so both ports centre
* on 50 ohm together. Two segments per side keep each rppd short for the transients.
XRC1 vrc rca gnd rppd w=12u l=4.81u
XRC2 rca outp gnd rppd w=12u l=4.81u
XRC3 vrc rcb gnd rppd w=12u l=4.81u
XRC4 rcb outn gnd rppd w=12u l=4.81u

* Re, low range value
XRE e1 e2 gnd rppd w=20u l=1.365u         ; 21.3 ohm

* Rf, high range value
XRF1 outp inp gnd rppd w=2u l=2.345u        ; 339 ohm
XRF2 outn inn gnd rppd w=2u l=2.345u

* Rf branch, closed by the PMOS switch between its two halves for the low range
* With the switch in the middle, its channel and junctions sit behind 148 ohm on each
* side instead of on a pin.
XRS1 outp rfp gnd rppd w=2u l=0.87u       ; 148 ohm, with the switch and XRS1B 472 ohm
XRS1B rfq inp gnd rppd w=2u l=0.87u
XRS2 outn rfn gnd rppd w=2u l=0.87u
XRS2B rfr inn gnd rppd w=2u l=0.87u

* input termination, 300 ohm per side to the differential null
* It sets the input resistance with Rf and takes the corner spread out of it.
XRT1 inp rtm gnd rppd w=2u l=2.045u
XRT2 rtm inn gnd rppd w=2u l=2.045u

* neutralization
* Each capacitor is 9 % above the collector-base capacitance of one side (74 fF at tt).
* On the extracted core that lowered the input and output capacitance, and 16 % took the
* Rollett k below 1 at ss_cold.
XCN1 inn outp cap_cmim w=7.35u l=7.35u
XCN2 inp outn cap_cmim w=7.35u l=7.35u

.ends gs_pair
