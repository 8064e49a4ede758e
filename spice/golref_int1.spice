* golref first integrator

.subckt golref_int1 avdd vss vinp vinn outp outn ib vcm p1 p1b p1a p1ab p2 p2b pre_b rp rp_b dc dc_b
+ xp xpb xn xnb clr clr_b

* Sample the inputs
XSP avdd vss vinp cinp p1 p1b golref_input_switch
XSN avdd vss vinn cinn p1 p1b golref_input_switch

* Dump C_IN and the reference charges
XDAC avdd vss cinp cinn vgp vgn p1a p1ab p2 p2b pre_b rp rp_b dc dc_b xp xpb xn xnb golref_dac_core

* Integrate
* Charge on vgp lifts outp, so vgp is the inverting input.
XOTA avdd vss ib vgn vgp outp outn vcm p1 p1b p2 p2b golref_ota1

* C_INT1, 40 units a side
XCIP0 vgp outp cap_cmim w=8.11u l=8.11u
XCIP1 vgp outp cap_cmim w=8.11u l=8.11u
XCIP2 vgp outp cap_cmim w=8.11u l=8.11u
XCIP3 vgp outp cap_cmim w=8.11u l=8.11u
XCIP4 vgp outp cap_cmim w=8.11u l=8.11u
XCIP5 vgp outp cap_cmim w=8.11u l=8.11u
XCIP6 vgp outp cap_cmim w=8.11u l=8.11u
XCIP7 vgp outp cap_cmim w=8.11u l=8.11u
XCIP8 vgp outp cap_cmim w=8.11u l=8.11u
XCIP9 vgp outp cap_cmim w=8.11u l=8.11u
XCIP10 vgp outp cap_cmim w=8.11u l=8.11u
XCIP11 vgp outp cap_cmim w=8.11u l=8.11u
XCIP12 vgp outp cap_cmim w=8.11u l=8.11u
XCIP13 vgp outp cap_cmim w=8.11u l=8.11u
XCIP14 vgp outp cap_cmim w=8.11u l=8.11u
XCIP15 vgp outp cap_cmim w=8.11u l=8.11u
XCIP16 vgp outp cap_cmim w=8.11u l=8.11u
XCIP17 vgp outp cap_cmim w=8.11u l=8.11u
XCIP18 vgp outp cap_cmim w=8.11u l=8.11u
XCIP19 vgp outp cap_cmim w=8.11u l=8.11u
XCIP20 vgp outp cap_cmim w=8.11u l=8.11u
XCIP21 vgp outp cap_cmim w=8.11u l=8.11u
XCIP22 vgp outp cap_cmim w=8.11u l=8.11u
XCIP23 vgp outp cap_cmim w=8.11u l=8.11u
XCIP24 vgp outp cap_cmim w=8.11u l=8.11u
XCIP25 vgp outp cap_cmim w=8.11u l=8.11u
XCIP26 vgp outp cap_cmim w=8.11u l=8.11u
XCIP27 vgp outp cap_cmim w=8.11u l=8.11u
XCIP28 vgp outp cap_cmim w=8.11u l=8.11u
XCIP29 vgp outp cap_cmim w=8.11u l=8.11u
XCIP30 vgp outp cap_cmim w=8.11u l=8.11u
XCIP31 vgp outp cap_cmim w=8.11u l=8.11u
XCIP32 vgp outp cap_cmim w=8.11u l=8.11u
XCIP33 vgp outp cap_cmim w=8.11u l=8.11u
XCIP34 vgp outp cap_cmim w=8.11u l=8.11u
XCIP35 vgp outp cap_cmim w=8.11u l=8.11u
XCIP36 vgp outp cap_cmim w=8.11u l=8.11u
XCIP37 vgp outp cap_cmim w=8.11u l=8.11u
XCIP38 vgp outp cap_cmim w=8.11u l=8.11u
XCIP39 vgp outp cap_cmim w=8.11u l=8.11u
XCIN0 vgn outn cap_cmim w=8.11u l=8.11u
XCIN1 vgn outn cap_cmim w=8.11u l=8.11u
XCIN2 vgn outn cap_cmim w=8.11u l=8.11u
XCIN3 vgn outn cap_cmim w=8.11u l=8.11u
XCIN4 vgn outn cap_cmim w=8.11u l=8.11u
XCIN5 vgn outn cap_cmim w=8.11u l=8.11u
XCIN6 vgn outn cap_cmim w=8.11u l=8.11u
XCIN7 vgn outn cap_cmim w=8.11u l=8.11u
XCIN8 vgn outn cap_cmim w=8.11u l=8.11u
XCIN9 vgn outn cap_cmim w=8.11u l=8.11u
XCIN10 vgn outn cap_cmim w=8.11u l=8.11u
XCIN11 vgn outn cap_cmim w=8.11u l=8.11u
XCIN12 vgn outn cap_cmim w=8.11u l=8.11u
XCIN13 vgn outn cap_cmim w=8.11u l=8.11u
XCIN14 vgn outn cap_cmim w=8.11u l=8.11u
XCIN15 vgn outn cap_cmim w=8.11u l=8.11u
XCIN16 vgn outn cap_cmim w=8.11u l=8.11u
XCIN17 vgn outn cap_cmim w=8.11u l=8.11u
XCIN18 vgn outn cap_cmim w=8.11u l=8.11u
XCIN19 vgn outn cap_cmim w=8.11u l=8.11u
XCIN20 vgn outn cap_cmim w=8.11u l=8.11u
XCIN21 vgn outn cap_cmim w=8.11u l=8.11u
XCIN22 vgn outn cap_cmim w=8.11u l=8.11u
XCIN23 vgn outn cap_cmim w=8.11u l=8.11u
XCIN24 vgn outn cap_cmim w=8.11u l=8.11u
XCIN25 vgn outn cap_cmim w=8.11u l=8.11u
XCIN26 vgn outn cap_cmim w=8.11u l=8.11u
XCIN27 vgn outn cap_cmim w=8.11u l=8.11u
XCIN28 vgn outn cap_cmim w=8.11u l=8.11u
XCIN29 vgn outn cap_cmim w=8.11u l=8.11u
XCIN30 vgn outn cap_cmim w=8.11u l=8.11u
XCIN31 vgn outn cap_cmim w=8.11u l=8.11u
XCIN32 vgn outn cap_cmim w=8.11u l=8.11u
XCIN33 vgn outn cap_cmim w=8.11u l=8.11u
XCIN34 vgn outn cap_cmim w=8.11u l=8.11u
XCIN35 vgn outn cap_cmim w=8.11u l=8.11u
XCIN36 vgn outn cap_cmim w=8.11u l=8.11u
XCIN37 vgn outn cap_cmim w=8.11u l=8.11u
XCIN38 vgn outn cap_cmim w=8.11u l=8.11u
XCIN39 vgn outn cap_cmim w=8.11u l=8.11u

* Reset on clr
* Only the differential charge is cleared, so C_INT1 keeps its common-mode charge.
XRGN vgp clr vgn vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XRGP vgp clr_b vgn avdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XRON outp clr outn vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XROP outp clr_b outn avdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Wire loads (estimates)
Cwgp vgp vss 30f
Cwgn vgn vss 30f
Cwop outp vss 20f
Cwon outn vss 20f

.ends golref_int1
