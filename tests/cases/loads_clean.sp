* inverter chain through an RC and a hand-made driver
Vdd vdd 0 1.2
Vin a_src 0 pulse(0 1.2 0 1n 1n 5n 10n)
Rin a_src a 1k
Xfirst y a vdd 0 sg13g2_inv_1
R1 y m 10k
C1 m 0 10f
XP z m vdd vdd sg13_lv_pmos w=1u l=0.13u
XN z m 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xload out z vdd 0 sg13g2_inv_1
Xtie out_b vdd 0 vdd 0 sg13g2_nand2_1
.end
