* golref OTA1 loop gain

.param vgcm={0.35+(vdd-1.08)*1.75}

* supply and bias the amplifier
Vavdd avdd 0 {vdd}
Vvss vss 0 0
Iin avdd ibias 1u
Xbias avdd vss ibias ib_ota1 ib_ota2 ib_delay golref_bias
Xvcm avdd vss vcm golref_vcm

* hold the phases in phi2
* The flying capacitors then sit across the sense capacitors, as in the integration phase.
Vp1 p1s 0 0
Rp1 p1s p1 1k
Vp1b p1bs 0 {vdd}
Rp1b p1bs p1b 1k
Vp2 p2s 0 {vdd}
Rp2 p2s p2 1k
Vp2b p2bs 0 0
Rp2b p2bs p2b 1k

* place the amplifier
Xota avdd vss ib_ota1 gp gn outp outn vcm p1 p1b p2 p2b golref_ota1

* integrate on 4.0 pF a side
XCIP outp vgn cap_cmim w=51.6u l=51.6u
XCIN outn vgp cap_cmim w=51.6u l=51.6u

* load each virtual ground with C_IN, C_REF1 and C_REF2 (7.7 pF) and 0.2 pF of switches and wiring
XCGP vgp vss cap_cmim w=71.6u l=71.6u
XCGN vgn vss cap_cmim w=71.6u l=71.6u
XWGP vgp vss cap_cmim w=11.5u l=11.5u
XWGN vgn vss cap_cmim w=11.5u l=11.5u

* load the outputs with the INT2 sampling capacitors and the comparator sum
* The sampling capacitors hang on the outputs only in phi1, so keeping them here is the heavier case.
XCSP outp vss cap_cmim w=18.2u l=18.2u
XCSN outn vss cap_cmim w=18.2u l=18.2u
XCYP outp vss cap_cmim w=8.12u l=8.12u
XCYN outn vss cap_cmim w=8.12u l=8.12u

* break the loop at the inputs
* Tian's double injection: a series 0 V source and a shunt current source on each side, driven
* in antiphase, give the differential return ratio without disturbing the DC point.
Vbp gp vgp 0
Vbn gn vgn 0
Ibp 0 gp 0
Ibn 0 gn 0

* set the virtual-ground common mode at DC, as the reference charges do
* The inductors are open above a few hertz and only set the DC point.
Vvgc vgc 0 {vgcm}
Lgp vgp vgc 1e9
Lgn vgn vgc 1e9

* servo the output common mode at DC
* The flying capacitors leave the sense node floating at DC, so this source sets it through a
* 1 TH inductor that is open at every frequency the margins are read at.
Bsrv srv 0 V=max(0,min(vdd,v(xota.rn)+20*((v(outp)+v(outn))/2-v(vcm))))
Lsrv xota.cmfb srv 1e12

* inject current at the probe, reached by its flattened node name
Icm 0 xota.cmg 0

.control
set num_threads=1

* inject at the inputs in antiphase
alter Vbp acmag=1
alter Vbn acmag=1
alter Vbn acphase=180
ac dec 20 10 1e9
alter Vbp acmag=0
alter Vbn acmag=0
alter Ibp acmag=1
alter Ibn acmag=1
alter Ibn acphase=180
ac dec 20 10 1e9
alter Ibp acmag=0
alter Ibn acmag=0

* inject at the common-mode probe
* The same double injection opens the common-mode loop at the zero-volt source between the sense
* capacitors and the load gates inside the amplifier.
alter @v.xota.vcmloop[acmag]=1
ac dec 20 10 1e9
alter @v.xota.vcmloop[acmag]=0
alter Icm acmag=1
ac dec 20 10 1e9

* combine the voltage and current injections
let vxd1 = ac1.v(gp)
let ixd1 = ac1.i(vbp)
let vxd2 = ac2.v(gp)
let ixd2 = ac2.i(vbp)
let vxc1 = ac3.v(xota.cmg)
let ixc1 = ac3.i(v.xota.vcmloop)
let vxc2 = ac4.v(xota.cmg)
let ixc2 = ac4.i(v.xota.vcmloop)
let td = -1/(1-1/(2*(ixd1*vxd2-vxd1*ixd2)+vxd1+ixd2))
let tc = -1/(1-1/(2*(ixc1*vxc2-vxc1*ixc2)+vxc1+ixc2))
let ad = (ac1.v(outp)-ac1.v(outn))/(ac1.v(gp)-ac1.v(gn))
let tddb = db(td)
let tdph = cph(td)*180/pi
let tdph = 180+tdph-360*floor((tdph[0]+180)/360)
let tcdb = db(tc)
let tcph = cph(tc)*180/pi
let tcph = 180+tcph-360*floor((tcph[0]+180)/360)
let addb = db(ad)

* read the margins
meas ac ugf_hz when tddb=0 fall=1
meas ac pm_deg find tdph at=ugf_hz
meas ac cm_ugf_hz when tcdb=0 fall=1
meas ac cm_pm_deg find tcph at=cm_ugf_hz
meas ac dc_gain_db find addb at=10
.endc
.end
