* Common-mode loop of the gain stage
.subckt gs_cmfb inp inn outp outn vrc ctl gate ibias track pd pdlate vcc gnd

* power-down sequence
* Going down, the steering and both headers turn off first, and the tails (pdlate) only once
* the main header's gate is high, so nothing lifts the collectors after the tails are off.
* Coming up, the tails start their soft start at once. The main header's gate is pulled down
* by a tenth of the loop's bias (nbias), which follows the tails, so it comes on over several
* hundred ns and never ahead of them.
XMINV1N enable pd gnd gnd sg13_hv_nmos w=4u l=0.45u
XMINV1P enable pd vcc vcc sg13_hv_pmos w=8u l=0.4u ng=2
XMINV2N hdoff enable hdslow gnd sg13_hv_nmos w=2u l=0.45u
XMINV2B hdslow nbias gnd gnd sg13_hv_nmos w=2u l=1u ; 10 uA
XMINV2P hdoff enable vcc vcc sg13_hv_pmos w=16u l=0.4u ng=4
XMSENSEN hdon hdoff gnd gnd sg13_hv_nmos w=1u l=2u ; high threshold, senses the header off
XMSENSEP hdon hdoff vcc vcc sg13_hv_pmos w=8u l=0.4u ng=2
XMTSENSEN trkon trackg gnd gnd sg13_hv_nmos w=1u l=2u
XMTSENSEP trkon trackg vcc vcc sg13_hv_pmos w=8u l=0.4u ng=2
XMNORN1 pdlate enable gnd gnd sg13_hv_nmos w=2u l=0.45u
XMNORN2 pdlate hdon gnd gnd sg13_hv_nmos w=2u l=0.45u
XMNORN3 pdlate trkon gnd gnd sg13_hv_nmos w=2u l=0.45u
XMNORP1 pdlate enable norm1 vcc sg13_hv_pmos w=6u l=0.4u
XMNORP2 norm1 hdon norm2 vcc sg13_hv_pmos w=6u l=0.4u
XMNORP3 norm2 trkon vcc vcc sg13_hv_pmos w=6u l=0.4u

* load headers
* XMHEAD is the low-drop switch. XMTRACK is gated from a replica that gs_tail loads with twenty
* more tail units (track), so it sources at most about 1.6 times the tail current, whatever
* that current is at the moment. While the tails come up and XMHEAD is still off, the
* collectors can then neither saturate nor rise far above the bases.
XMHEAD vrc hdoff vcc vcc sg13_hv_pmos w=1600u l=0.4u ng=40 ; 45 mV at 2 x 4.4 mA, ss_hot
* In power-down XMTRACKEN lets go of the tail units first, so the gate can rise while they
* still conduct.
XMTRACK vrc trackg vcc vcc sg13_hv_pmos w=780u l=0.4u ng=39 ; 13 replicas, 26 mA at 2 mA
XMREPLICA trackg trackg vcc vcc sg13_hv_pmos w=60u l=0.4u ng=3 ; 2 mA below 1.8 V, ss at 2.375 V
XMTRACKEN trackg enable track gnd sg13_hv_nmos w=40u l=0.45u ng=8
XMTRACKOFF trackg enable vcc vcc sg13_hv_pmos w=8u l=0.4u ng=2

* steering sources
* The error amplifier loses most of its gain below about 0.7 V on ctl, so the devices are
* sized to reach the ss need there, not at ground. Their wells sit on the sources to
* take the body effect off that gate drive. Each side is 11 instances, because the kit draws
* its 3 nm length mismatch once per instance, and two fingers each, so the drain is shared.
XRDEGP vcc sourcep gnd rppd w=20u l=2.809u ; 40 ohm, bounds the current with the gate at ground
XRDEGN vcc sourcen gnd rppd w=20u l=2.809u
XMSTEERP1 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERP2 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERP3 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERP4 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERP5 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERP6 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERP7 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERP8 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERP9 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERP10 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERP11 outp gate sourcep sourcep sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERN1 outn gate sourcen sourcen sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERN2 outn gate sourcen sourcen sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERN3 outn gate sourcen sourcen sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERN4 outn gate sourcen sourcen sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERN5 outn gate sourcen sourcen sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERN6 outn gate sourcen sourcen sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERN7 outn gate sourcen sourcen sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERN8 outn gate sourcen sourcen sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERN9 outn gate sourcen sourcen sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERN10 outn gate sourcen sourcen sg13_hv_pmos w=15u l=0.4u ng=2
XMSTEERN11 outn gate sourcen sourcen sg13_hv_pmos w=15u l=0.4u ng=2
XMPULL gate enable vcc vcc sg13_hv_pmos w=8u l=0.4u ng=2 ; steering off in power-down, before the tails

* sensing
XRSENSEIP inp cmin gnd rppd w=1u l=38.42u ; 10 kohm
XRSENSEIN inn cmin gnd rppd w=1u l=38.42u
XRSENSEOP outp cmout gnd rppd w=1u l=19.08u ; 5 kohm, 20 uA gives 50 mV
XRSENSEON outn cmout gnd rppd w=1u l=19.08u

* bias
* The ibias diode is five units and the copy into the NMOS diode two, so the NMOS units
* run at 10 uA each.
XMBIAS1 ibias ibias vcc vcc sg13_hv_pmos w=8u l=1u
XMBIAS2 ibias ibias vcc vcc sg13_hv_pmos w=8u l=1u
XMBIAS3 ibias ibias vcc vcc sg13_hv_pmos w=8u l=1u
XMBIAS4 ibias ibias vcc vcc sg13_hv_pmos w=8u l=1u
XMBIAS5 ibias ibias vcc vcc sg13_hv_pmos w=8u l=1u
XMCOPY1 nbias ibias vcc vcc sg13_hv_pmos w=8u l=1u
XMCOPY2 nbias ibias vcc vcc sg13_hv_pmos w=8u l=1u
XMDIODE1 nbias nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMDIODE2 nbias nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMBIASOFF nbias pdlate gnd gnd sg13_hv_nmos w=1u l=0.45u

* offset sink, 20 uA
XMOFFSET1 cmout nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMOFFSET2 cmout nbias gnd gnd sg13_hv_nmos w=2u l=1u

* error amplifier tail, 100 uA
XMTAIL1 tail nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMTAIL2 tail nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMTAIL3 tail nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMTAIL4 tail nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMTAIL5 tail nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMTAIL6 tail nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMTAIL7 tail nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMTAIL8 tail nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMTAIL9 tail nbias gnd gnd sg13_hv_nmos w=2u l=1u
XMTAIL10 tail nbias gnd gnd sg13_hv_nmos w=2u l=1u

* error amplifier
* The output CM drives the diode side, so a rising output CM raises ctl.
XMAMPOUT mirror cmout tail gnd sg13_hv_nmos w=10u l=1u ng=2
XMAMPIN ctl cmin tail gnd sg13_hv_nmos w=10u l=1u ng=2
XMLOADD mirror mirror vcc vcc sg13_hv_pmos w=10u l=1u ; diode drain near ctl at tt, so little systematic offset
XMLOADO ctl mirror vcc vcc sg13_hv_pmos w=10u l=1u

* compensation
* The larger Rc raised the loop gain at ff_cold, where the phase margin fell to 62 degrees.
* This capacitor on the amplifier output lowers the unity-gain frequency.
XCCOMP ctl vcc cap_cmim w=18u l=18u ; 0.5 pF
.ends gs_cmfb
