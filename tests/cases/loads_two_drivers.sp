* two inverters on one net
Vdd vdd 0 1.2
Vin a 0 pulse(0 1.2 0 1n 1n 5n 10n)
Xfirst y a vdd 0 sg13g2_inv_1
Xsecond y a vdd 0 sg13g2_inv_1
Xload out y vdd 0 sg13g2_inv_1
.end
