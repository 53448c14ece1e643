* Shunt-series feedback pair
.include gs_pair_array.spice

.subckt gs_pair inp inn outp outn e1 e2 rfp rfn vrc gnd

* Q1, Q2
* Each side is 32 units of Nx=1 at 0.25 mA, so the kit's 10 % area spread
* averages over the instances and the current density stays far from high injection.
XQ1 outp inp e1 gnd gs_pair_side
XQ2 outn inn e2 gnd gs_pair_side

* collector loads, 180 ohm, which sets the steering range of the CM loop
* The area is for matching. Each Rc is two segments in series because a single
* 8 um segment slowed some ngspice transients thirtyfold.
XRC1 vrc rca gnd rppd w=12u l=3.885u
XRC2 rca outp gnd rppd w=12u l=3.885u
XRC3 vrc rcb gnd rppd w=12u l=3.885u
XRC4 rcb outn gnd rppd w=12u l=3.885u

* Re, low range value
XRE e1 e2 gnd rppd w=20u l=1.365u          ; 21.2 ohm from the calculator, rppd for its low TC

* Rf, high range value
XRF1 outp inp gnd rppd w=2u l=2.125u       ; 310 ohm from the calculator
XRF2 outn inn gnd rppd w=2u l=2.125u

* Rf branch segments, closed by the PMOS switches for the low range
XRS1 outp rfp gnd rppd w=2u l=2.255u       ; 327 ohm, with the switch 433 ohm
XRS2 outn rfn gnd rppd w=2u l=2.255u

* neutralization
* Each capacitor equals the collector-base capacitance of one side (59 fF at tt),
* so the Miller charge cancels and the match and the Rollett k hold to 30 GHz.
XCN1 inn outp cap_cmim w=6.3u l=6.3u
XCN2 inp outn cap_cmim w=6.3u l=6.3u

* estimated wire loads
XCO1 outp gnd cparasitic c=15f
XCO2 outn gnd cparasitic c=15f
XCI1 inp gnd cparasitic c=15f
XCI2 inn gnd cparasitic c=15f
XCE1 e1 gnd cparasitic c=40f               ; runs along the 80 tail units
XCE2 e2 gnd cparasitic c=40f

.ends gs_pair
