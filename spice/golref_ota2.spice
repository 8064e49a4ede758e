* golref OTA2
.subckt golref_ota2 avdd vss ib inp inn outp outn vcm p1 p1b p2 p2b

* mirror the 1 uA sink at ib into a bias diode
XMB ib ib avdd avdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* make the NMOS bias, 0.5 uA
XMBP bn ib avdd avdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN bn bn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set the tail current, 3 uA
XMT tail bn vss vss sg13_lv_nmos w=6u l=4u ng=6 as=1.36p ad=1.02p ps=10.7u pd=8.04u

* sense the inputs, long channel for a low threshold at avdd/2
XM1 d1n inp tail vss sg13_lv_nmos w=16u l=4u ng=2 as=4.08p ad=2.72p ps=24.4u pd=16.7u
XM2 d1p inn tail vss sg13_lv_nmos w=16u l=4u ng=2 as=4.08p ad=2.72p ps=24.4u pd=16.7u

* load the first stage
XM3 d1n cm1 avdd avdd sg13_lv_pmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
XM4 d1p cm1 avdd avdd sg13_lv_pmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u

* bleed 0.25 uA a side from the first stage
* This keeps the loads and the second stage conducting when the input pair is cut off. With
* the integrator in reset the amplifier otherwise has a second DC state with both outputs at vss.
XMS1 d1n bn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2 d1p bn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* average the drains onto the load gates
* The loads then act as diodes for common mode only, and the second-stage current follows
* from the mirror ratio.
XMR1 d1n avdd cm1 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2 d1p avdd cm1 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drive the outputs, 3.5 uA a side
XM5 outp d1n avdd avdd sg13_lv_pmos w=7u l=2u ng=7 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XM6 outn d1p avdd avdd sg13_lv_pmos w=7u l=2u ng=7 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XM7 outp cmg vss vss sg13_lv_nmos w=7u l=4u ng=7 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XM8 outn cmg vss vss sg13_lv_nmos w=7u l=4u ng=7 as=1.36p ad=1.36p ps=10.7u pd=10.7u

* probe the common-mode loop
* This zero-volt source is where the stability bench opens the common-mode loop, because
* that loop never leaves this cell.
Vcmloop cmg cmfb 0

* compensate, 1.5 pF Miller with a nulling resistor
XRZ1 d1n zp vss rppd w=0.5u l=50u
XRZ2 d1p zn vss rppd w=0.5u l=50u
XCC1 zp outp cap_cmim w=31.6u l=31.6u
XCC2 zn outn cap_cmim w=31.6u l=31.6u

* copy one output branch at 1/7 scale
* Its diode gives the load-gate voltage that the output stage really needs, so the flying
* capacitors carry that voltage rather than the bias diode and the output common mode lands on vcm.
XMRP rp cm1 avdd avdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The diode is 7% wider than a load finger because it runs at a lower drain voltage than the
* loads, and short of that the output common mode sits up to 10 mV low at fast.
XMRN rp rp vss vss sg13_lv_nmos w=1.07u l=4u ng=1 as=0.36p ad=0.36p ps=2.82u pd=2.82u

* sense the output common mode
XCS1 outp cmfb cap_cmim w=8.12u l=8.12u
XCS2 outn cmfb cap_cmim w=8.12u l=8.12u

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
XSB1N fbp p1 rp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB1P fbp p1b rp avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB2N fbn p1 rp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB2P fbn p1b rp avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
