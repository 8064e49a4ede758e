* golref input switch

.subckt golref_input_switch avdd vss in out p1 p1b

* Main switch
* Vgs is held near avdd over the whole input range, so Ron stays near 2 kohm.
XMS out gate in vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Bootstrap capacitor, 0.3 pF against about 20 fF on the gate
XCB top bottom cap_cmim w=14u l=14u

* Charge to avdd while open
XMB1 bottom p1b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMT1 top gate avdd top sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Pull the gate low through a cascode
* The cascode keeps every gate oxide within avdd while the gate sits at vin + avdd.
XMG1 gate avdd mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMG2 mid p1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* Lift the gate on p1
XMT2 top control gate top sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMY1 control p1 avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMY2 control gate bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* XMY3 starts the lift: the gate is still low when p1 rises, so XMY2 cannot.
XMY3 control p1 bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMBI bottom gate in vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Wire loads (estimates)
Cwg gate vss 3f
Cwt top vss 3f

.ends golref_input_switch
