* Test input: a cut-down flat ldo in the form of signoff's extraction
.subckt ldo VDD VSS EN VREF VOUT VSENSE
X0 gate__label3xt1 xbst_arm__a_10_20t0 xbst_pa VSS__label1xt2 sg13_lv_nmos w=2u l=0.2u
X1 xbst_pa xbst_m__a_1_2t0 xbst_pb VSS sg13_lv_nmos w=1u l=0.13u
X2 gate xbst_arm xbst_pa VDD sg13_lv_pmos w=2u l=0.2u
C0 gate VSS 1f
.ends
