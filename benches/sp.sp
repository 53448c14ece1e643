* Differential S-parameters of the gain block
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5
.param high_range=1
.param vicm=1.4
.include ../cells/gainstage.spice

* supply, bias and pins
vcc vcc 0 {vdd}
iref vcc iref 100u
vrange range 0 {high_range*vdd}
vpd pd 0 0
xdut inp inn outp outn iref range pd vcc 0 gainstage

* output pads
cpad1 outp 0 50f
cpad2 outn 0 50f

* four 50 ohm ports, the inputs at the source's 1.4 V
* The output ports see the block through 1 F, so the DC point has no common-mode load.
v1 inp 0 dc {vicm} ac 1 portnum 1 z0 50
v2 inn 0 dc {vicm} ac 1 portnum 2 z0 50
v3 port3 0 dc 0 ac 1 portnum 3 z0 50
v4 port4 0 dc 0 ac 1 portnum 4 z0 50
cblock3 outp port3 1
cblock4 outn port4 1

* A 1 Gohm shunt on every node keeps the soft-start and tracking nodes defined while the
* operating point is found, at about a nanoampere per node.
.option rshunt=1e9

.control
sp dec 40 100meg 32g
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
