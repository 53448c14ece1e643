* Shunt-series feedback pair
.include gs_pair_array.spice

.subckt gs_pair inp inn outp outn e1 e2 rfp rfn vrc gnd

* Q1, Q2: 32 units of Nx=1 at 0.25 mA, so the 10 % area spread averages and
* the current density stays well below high injection
XQ1 outp inp e1 gnd gs_pair_side
XQ2 outn inn e2 gnd gs_pair_side

* collector loads
XRC1 vrc outp gnd rppd w=6u l=3.89u
XRC2 vrc outn gnd rppd w=6u l=3.89u

* Re, low range value, switch branch in parallel for the high range
XRE e1 e2 gnd rppd w=20u l=1.365u

* Rf, high range value
XRF1 outp inp gnd rppd w=2u l=2.07u
XRF2 outn inn gnd rppd w=2u l=2.07u

* Rf branch segments, PMOS switch in gs_range closes them for the low range
XRS1 outp rfp gnd rppd w=2u l=2.37u
XRS2 outn rfn gnd rppd w=2u l=2.37u

* cross-coupled neutralization, equal to the Ccb of one side (59 fF at tt),
* cancels the Miller charge so the match and Rollett k hold to 30 GHz
XCN1 inn outp cap_cmim w=6.3u l=6.3u
XCN2 inp outn cap_cmim w=6.3u l=6.3u

* estimated wire loads
XCO1 outp gnd cparasitic c=15f
XCO2 outn gnd cparasitic c=15f
XCI1 inp gnd cparasitic c=15f
XCI2 inn gnd cparasitic c=15f
XCE1 e1 gnd cparasitic c=10f
XCE2 e2 gnd cparasitic c=10f

.ends gs_pair
