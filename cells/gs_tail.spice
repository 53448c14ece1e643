* Tail bias of the gain stage
.include gs_tail_array.spice

* tail unit
.subckt gs_tail_unit c b gnd
XQ c b e gnd npn13G2 Nx=1
XR e gnd gnd rppd w=4u l=15.14u  ; 1 kohm, 100 mV at 0.1 mA, wide for matching
.ends gs_tail_unit

.subckt gs_tail e1 e2 iref ibias track pd vcc gnd

* tails, 80 units per side at iref each
Xside1 e1 base gnd gs_tail_side
Xside2 e2 base gnd gs_tail_side

* reference
* The reference is one more tail unit, so it runs at the tail current density and the ratio
* of 80 holds over temperature and process without any correction.
* Its collector hangs from the iref node, about 1.8 V, so it is fed through an NMOS diode.
* Whenever the reference carries less than iref, at power-down, at start-up and on release,
* its collector then stops near tap - Vth instead of following the iref node.
XRtop iref tap gnd rppd w=1u l=7.47u  ; 2 kohm, sets the cascode gate
XMref tap tap refc gnd sg13_hv_nmos w=40u l=0.45u ng=8  ; wide, keeps 0.6 V on the reference
XUref refc base gnd gs_tail_unit
XCref iref gnd cap_cmim w=32u l=32u  ; 1.5 pF, dominant pole of the reference loop

* iref clamp
* The bench source forces iref even with vcc at zero, and the helper then holds the base line
* at vcc, so the reference cannot take it and its collector would rise to breakdown. The
* clamp returns iref to vcc once the node is about 0.9 V above vcc, and it is off in use.
XMclamp vcc vcc iref vcc sg13_hv_pmos w=2u l=0.45u

* beta helper
XMhelp vcc iref base gnd sg13_hv_nmos w=10u l=0.45u ng=2  ; 30 to 80 uA of base and pull-down current
XRpull base gnd gnd rppd w=0.5u l=77u  ; 40 kohm, keeps the helper on

* bias for the CM loop
* The cascode keeps the ibias node, which sits near vcc - Vsg, off the HBT collector.
* The bias device runs at half the tail density, and the rsil part of its emitter resistor
* follows the VT ln 2 difference over temperature.
XMcas ibias tap biasc gnd sg13_hv_nmos w=20u l=0.45u ng=4  ; wide for a low saturation voltage
XQbias biasc base biase gnd npn13G2 Nx=1
XRbias biase biast gnd rppd w=1u l=7.54u  ; 2.02 kohm, 50 uA
XRbiast biast gnd gnd rsil w=0.5u l=27.6u  ; 396 ohm, temperature slope of VT ln 2

* tracking header load
* Twenty more tail units sink the replica of the tracking header in gs_cmfb, so its gate
* follows the tails as they come up. The cascode keeps the replica's gate, near vcc in
* power-down, off the HBT collectors.
XUtrk1 trkc base gnd gs_tail_unit
XUtrk2 trkc base gnd gs_tail_unit
XUtrk3 trkc base gnd gs_tail_unit
XUtrk4 trkc base gnd gs_tail_unit
XUtrk5 trkc base gnd gs_tail_unit
XUtrk6 trkc base gnd gs_tail_unit
XUtrk7 trkc base gnd gs_tail_unit
XUtrk8 trkc base gnd gs_tail_unit
XUtrk9 trkc base gnd gs_tail_unit
XUtrk10 trkc base gnd gs_tail_unit
XUtrk11 trkc base gnd gs_tail_unit
XUtrk12 trkc base gnd gs_tail_unit
XUtrk13 trkc base gnd gs_tail_unit
XUtrk14 trkc base gnd gs_tail_unit
XUtrk15 trkc base gnd gs_tail_unit
XUtrk16 trkc base gnd gs_tail_unit
XUtrk17 trkc base gnd gs_tail_unit
XUtrk18 trkc base gnd gs_tail_unit
XUtrk19 trkc base gnd gs_tail_unit
XUtrk20 trkc base gnd gs_tail_unit
XMcastrk track tap trkc gnd sg13_hv_nmos w=160u l=0.45u ng=32

* power-down
XMpdref iref pd gnd gnd sg13_hv_nmos w=2u l=0.45u  ; takes iref, turns off the helper and the cascode
XMpdbase base pd gnd gnd sg13_hv_nmos w=2u l=0.45u  ; clamps the base line

* soft start
* On release the soft node falls over about 150 ns, and XMsoft hands the reference's collector
* current over to the reference unit as it does, so the tails come up over about 100 ns instead
* of 3 ns, and the tracking header and the common-mode loop can follow. It takes the current at
* refc, not at iref, so the reference loop runs all the while and hands over without a step.
XMrunn run pd gnd gnd sg13_hv_nmos w=1u l=0.45u
XMrunp run pd vcc vcc sg13_hv_pmos w=2u l=0.4u
XMsoftup soft run vcc vcc sg13_hv_pmos w=4u l=0.4u
XMsoftdn soft run gnd gnd sg13_hv_nmos w=1u l=40u  ; about 7 uA
XCsoft vcc soft cap_cmim w=18u l=18u  ; 0.5 pF, to vcc so that the soft start also runs after a supply ramp
XMsoft refc soft gnd gnd sg13_hv_nmos w=2u l=1u  ; takes all of iref with the gate above about 1.5 V

* emitter bleed in power-down
* With the tails off the emitters float up to about 1.49 V, which puts the tails at the
* 1.5 V bound and lets the base line couple them higher on release. A long NMOS sinks
* about 20 uA from each emitter in power-down, so the pair holds them a Vbe below the input.
XMbleed1 e1 pd gnd gnd sg13_hv_nmos w=1u l=10u
XMbleed2 e2 pd gnd gnd sg13_hv_nmos w=1u l=10u

.ends gs_tail
