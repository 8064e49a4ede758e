* golref comparator

.subckt golref_comparator avdd vss u1p u1n u2p u2n vcm p1 p1b p2 p2b ck bit bitb

* passive sum, one unit per input and side
* The sum nodes are held at vcm while the far plates track in phi2, and the far plates
* drop to vcm in phi1, so each sum node moves by minus half its inputs. The n-side outputs
* therefore feed yp, which gives yp - yn = (u1 + u2) / 2 less parasitic loss.
XCY1P a1n yp cap_cmim w=8.12u l=8.12u
XCY2P a2n yp cap_cmim w=8.12u l=8.12u
XCY1N a1p yn cap_cmim w=8.12u l=8.12u
XCY2N a2p yn cap_cmim w=8.12u l=8.12u

* track the integrator outputs in phi2
XNT1P a1p p2 u1p vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT1P a1p p2b u1p avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT2P a2p p2 u2p vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT2P a2p p2b u2p avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT1N a1n p2 u1n vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT1N a1n p2b u1n avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT2N a2n p2 u2n vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT2N a2n p2b u2n avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hold the sum nodes at vcm in phi2
* Long channels conduct at mid-rail, where a short NMOS is nearly off at slow and -40 C.
XNHP yp p2 vcm vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNHN yn p2 vcm vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drop the far plates to vcm in phi1
XND1P a1p p1 vcm vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XND2P a2p p1 vcm vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XND1N a1n p1 vcm vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XND2N a2n p1 vcm vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* StrongARM latch, deciding while ck is high
* ck rises 20 ns after phi1 starts, once the far plates have settled at vcm, and falls
* with phi2, so the decision is made and held well before the DAC needs it.
XNCK tl ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long-channel inputs for a low threshold at avdd/2
XNIP dp yp tl vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNIN dn yn tl vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNLP oa ob dp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNLN ob oa dn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPLP oa ob avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPLN ob oa avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge while ck is low
XPQA oa ck avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPQB ob ck avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPQC dp ck avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPQD dn ck avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffer the latch outputs
* The set-reset latch loads oa and ob by its state, so it would bias the next decision
* toward the last one. Equal inverters in between keep both loads alike.
XNNA na oa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPNA na oa avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNNB nb ob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPNB nb ob avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keep the decision until the next one, q high when oa falls (yp > yn)
XNSQA q nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNSQB q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSQA qx nb avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSQB q qb qx avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNSQBA qb na vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNSQBB qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSQBA qbx na avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSQBB qb q qbx avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drive the outputs
XNOB bit qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPOB bit qb avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNOBB bitb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPOBB bitb q avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sum-node wire loads, about 5 fF each
XWYP yp vss cap_cmim w=1.8u l=1.8u
XWYN yn vss cap_cmim w=1.8u l=1.8u

.ends golref_comparator
