* golref bias mirrors

.subckt golref_bias avdd vss ibias ib_ota1 ib_ota2 ib_delay

* reference diode
* L = 4 um keeps the mirror error from VDS small at the 0.5 V to 0.8 V outputs
XMd ibias ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 1 uA sinks, one per block
XM1 ib_ota1 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 ib_ota2 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 ib_delay ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
Cw1 ibias vss 20f
Cw2 ib_ota1 vss 30f
Cw3 ib_ota2 vss 30f
Cw4 ib_delay vss 30f

.ends golref_bias
