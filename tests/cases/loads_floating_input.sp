* nand gate with one input left open
Vdd vdd 0 1.2
Vin a 0 pulse(0 1.2 0 1n 1n 5n 10n)
Xgate y a open vdd 0 sg13g2_nand2_1
Xload out y vdd 0 sg13g2_inv_1
.end
