* golref OTA1
.subckt golref_ota1 avdd vss ib inp inn outp outn vcm p1 p1b p2 p2b

* mirror the 1 uA sink at ib into a bias diode
XMB ib ib avdd avdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* set the tail current, 15 times the bias
XMT tail ib avdd avdd sg13_lv_pmos w=30u l=2u ng=15 as=5.44p ad=5.1p ps=44.1u pd=40.9u

* sense the inputs, bulk on the tail
* The pair is 40 um2 a side because its offset reaches the converter input about ten times larger.
XM1 d1n inp tail tail sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=44u pd=29.4u
XM2 d1p inn tail tail sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=44u pd=29.4u

* load the first stage, long for a small offset share
XM3 d1n cm1 vss vss sg13_lv_nmos w=6u l=3u ng=4 as=1.53p ad=1.02p ps=11u pd=7.36u
XM4 d1p cm1 vss vss sg13_lv_nmos w=6u l=3u ng=4 as=1.53p ad=1.02p ps=11u pd=7.36u

* cancel about two thirds of the first-stage output conductance
* Its conductance must stay below that of the loads at every corner, or the first stage latches.
XMX1 d1n d1p vss vss sg13_lv_nmos w=0.4u l=6u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMX2 d1p d1n vss vss sg13_lv_nmos w=0.4u l=6u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u

* average the drains onto the load gates
* The loads then act as diodes for common mode only, and the second-stage current follows
* from the mirror ratio.
XMR1 d1n avdd cm1 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2 d1p avdd cm1 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drive the outputs, 13 uA a side
XM5 outp d1n vss vss sg13_lv_nmos w=9u l=3u ng=6 as=2.04p ad=1.53p ps=14.7u pd=11u
XM6 outn d1p vss vss sg13_lv_nmos w=9u l=3u ng=6 as=2.04p ad=1.53p ps=14.7u pd=11u
XM7 outp cmg avdd avdd sg13_lv_pmos w=24u l=2u ng=6 as=5.44p ad=4.08p ps=34.7u pd=26u
XM8 outn cmg avdd avdd sg13_lv_pmos w=24u l=2u ng=6 as=5.44p ad=4.08p ps=34.7u pd=26u

* probe the common-mode loop
* This zero-volt source is where the stability bench opens the common-mode loop, because
* that loop never leaves this cell.
Vcmloop cmg cmfb 0

* compensate, 2.5 pF Miller with a nulling resistor
XRZ1 d1n zp vss rppd w=0.5u l=25u
XRZ2 d1p zn vss rppd w=0.5u l=25u
XCC1 zp outp cap_cmim w=40.8u l=40.8u
XCC2 zn outn cap_cmim w=40.8u l=40.8u

* copy one output branch at 1/6 scale
* Its diode gives the load-gate voltage that the output stage really needs, so the flying
* capacitors carry that voltage rather than the bias diode and the output common mode lands on vcm.
XMRN rn cm1 vss vss sg13_lv_nmos w=1.5u l=3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* The diode is 5% narrower than a load finger, which centres the output common mode within 3 mV
* of vcm at every corner in the converter, where the switching and the virtual-ground common
* mode set by the CB charges pull it about 10 mV low with an exact copy.
XMRP rn rn avdd avdd sg13_lv_pmos w=3.8u l=2u ng=1 as=1.29p ad=1.29p ps=8.28u pd=8.28u

* sense the output common mode
XCS1 outp cmfb cap_cmim w=8.12u l=8.12u
XCS2 outp cmfb cap_cmim w=8.12u l=8.12u
XCS3 outn cmfb cap_cmim w=8.12u l=8.12u
XCS4 outn cmfb cap_cmim w=8.12u l=8.12u

* store vcm minus the replica voltage in phi1, across the sense capacitors in phi2
XCF1 fap fbp cap_cmim w=8.12u l=8.12u
XCF2 fap fbp cap_cmim w=8.12u l=8.12u
XCF3 fan fbn cap_cmim w=8.12u l=8.12u
XCF4 fan fbn cap_cmim w=8.12u l=8.12u

* switch the flying capacitors
XSA1N fap p1 vcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA1P fap p1b vcm avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA2N fan p1 vcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA2P fan p1b vcm avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB1N fbp p1 rn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB1P fbp p1b rn avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB2N fbn p1 rn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB2P fbn p1b rn avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSC1N fap p2 outp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSC1P fap p2b outp avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSC2N fan p2 outn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSC2P fan p2b outn avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSD1N fbp p2 cmfb vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSD1P fbp p2b cmfb avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSD2N fbn p2 cmfb vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSD2P fbn p2b cmfb avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* add output wire loads, about 10 fF each
XWP outp vss cap_cmim w=2.6u l=2.6u
XWN outn vss cap_cmim w=2.6u l=2.6u
.ends
