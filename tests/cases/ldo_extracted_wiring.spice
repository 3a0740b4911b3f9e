* Test input: wiring capacitors of a cut-down flat ldo extraction
.subckt ldo VDD VSS EN VREF VOUT VSENSE
Cw0 gate__label1xn2 VSS 10f
Cw1 gate VDD__label0xn3 5e-15
Cw2 gate__a_1_2 gate__a_3_4 7f
Cw3 tap VSS 0.02p
Cw4 VOUT__label4xn1 VSS 100f
Cw5 VOUT gate 1f
R0 gate gate__a_1_2 3.5
.ends
.subckt other A
C0 gate VSS 1p
.ends
