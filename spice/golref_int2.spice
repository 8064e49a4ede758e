* golref INT2
.subckt golref_int2 avdd vss u1p u1n outp outn ib vcm p1 p1b p1a p1ab p2 p2b clr clr_b

* integrate with OTA2
XOTA avdd vss ib vgp vgn outp outn vcm p1 p1b p2 p2b golref_ota2

* sample on 5 units a side
XCSp1 slp srp cap_cmim w=8.12u l=8.12u
XCSp2 slp srp cap_cmim w=8.12u l=8.12u
XCSp3 slp srp cap_cmim w=8.12u l=8.12u
XCSp4 slp srp cap_cmim w=8.12u l=8.12u
XCSp5 slp srp cap_cmim w=8.12u l=8.12u
XCSn1 sln srn cap_cmim w=8.12u l=8.12u
XCSn2 sln srn cap_cmim w=8.12u l=8.12u
XCSn3 sln srn cap_cmim w=8.12u l=8.12u
XCSn4 sln srn cap_cmim w=8.12u l=8.12u
XCSn5 sln srn cap_cmim w=8.12u l=8.12u

* integrate on 10 units a side
XCIp1 outp vgn cap_cmim w=8.12u l=8.12u
XCIp2 outp vgn cap_cmim w=8.12u l=8.12u
XCIp3 outp vgn cap_cmim w=8.12u l=8.12u
XCIp4 outp vgn cap_cmim w=8.12u l=8.12u
XCIp5 outp vgn cap_cmim w=8.12u l=8.12u
XCIp6 outp vgn cap_cmim w=8.12u l=8.12u
XCIp7 outp vgn cap_cmim w=8.12u l=8.12u
XCIp8 outp vgn cap_cmim w=8.12u l=8.12u
XCIp9 outp vgn cap_cmim w=8.12u l=8.12u
XCIp10 outp vgn cap_cmim w=8.12u l=8.12u
XCIn1 outn vgp cap_cmim w=8.12u l=8.12u
XCIn2 outn vgp cap_cmim w=8.12u l=8.12u
XCIn3 outn vgp cap_cmim w=8.12u l=8.12u
XCIn4 outn vgp cap_cmim w=8.12u l=8.12u
XCIn5 outn vgp cap_cmim w=8.12u l=8.12u
XCIn6 outn vgp cap_cmim w=8.12u l=8.12u
XCIn7 outn vgp cap_cmim w=8.12u l=8.12u
XCIn8 outn vgp cap_cmim w=8.12u l=8.12u
XCIn9 outn vgp cap_cmim w=8.12u l=8.12u
XCIn10 outn vgp cap_cmim w=8.12u l=8.12u

* sample u1 in phi1, right plates released first
XSLP1N slp p1 u1p vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSLP1P slp p1b u1p avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSLN1N sln p1 u1n vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSLN1P sln p1b u1n avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSRP1N srp p1a vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSRP1P srp p1ab vcm avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSRN1N srn p1a vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSRN1P srn p1ab vcm avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* transfer in phi2
* Each sampling capacitor dumps into the input whose integration capacitor returns to the
* output of the same sign, so u2 grows with u1.
XSLP2N slp p2 vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSLP2P slp p2b vcm avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSLN2N sln p2 vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSLN2P sln p2b vcm avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSRP2N srp p2 vgn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSRP2P srp p2b vgn avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSRN2N srn p2 vgp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSRN2P srn p2b vgp avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset across the integration capacitors
XSCPN outp clr vgn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCPP outp clr_b vgn avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSCNN outn clr vgp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCNP outn clr_b vgp avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* add virtual-ground wire loads, about 20 fF each
XWGP vgp vss cap_cmim w=3.6u l=3.6u
XWGN vgn vss cap_cmim w=3.6u l=3.6u
.ends
