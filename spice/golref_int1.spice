* golref first integrator

.subckt golref_int1 avdd vss vinp vinn outp outn ib vcm p1 p1b p1a p1ab p2 p2b pre_b rp rp_b dc dc_b
+ xp xpb xn xnb clr clr_b

* Sample the inputs
XSP avdd vss vinp cinp p1 p1b golref_input_switch
XSN avdd vss vinn cinn p1 p1b golref_input_switch

* Dump C_IN and the reference charges
XDAC avdd vss cinp cinn vgp vgn p1a p2 p2b pre_b rp dc xp xpb xn xnb golref_dac_core

* Integrate
* Charge on vgp lifts outp, so vgp is the inverting input.
XOTA avdd vss ib vgn vgp outp outn vcm p1 p1b p2 p2b golref_ota1

* C_INT1, 40 units a side, as one instance each
* One instance of the whole area has the mismatch of the 0.1 pF unit array, because the kit
* scales it as 1%/sqrt(area); its side gives the units' capacitance, sidewall included.
XCIP vgp outp cap_cmim w=51.58u l=51.58u
XCIN vgn outn cap_cmim w=51.58u l=51.58u

* Reset on clr
* Only the differential charge is cleared, so C_INT1 keeps its common-mode charge. The input
* switch is wide, because phi2 steps the virtual grounds up to 170 mV apart, and a slow short
* left the common mode 4 to 19 mV from cycle to cycle in reset.
XRGN vgp clr vgn vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XRGP vgp clr_b vgn avdd sg13_lv_pmos w=16u l=0.13u as=4.8p ad=4.8p ps=32.6u pd=32.6u
XRON outp clr outn vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XROP outp clr_b outn avdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Wire loads (estimates)
Cwgp vgp vss 30f
Cwgn vgn vss 30f
Cwop outp vss 20f
Cwon outn vss 20f

.ends golref_int1
