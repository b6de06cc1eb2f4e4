* Driver netlist with known capacitances for layout/matched_caps.py
.subckt bouts_driver vdd vss bs bsb pd dp dn
X0 dp cp fp vss sg13_lv_nmos w=3.2u l=0.13u
C0 dp vss 30f
C1 dn vss 30f
C2 dp cp 5f
C3 dn cn 5f
C4 cp vss 20f
C5 cn vss 20.4f
C6 cp gmn 0.1f
C7 gmp vss 8f
C8 gmn vss 8f
C9 hp vdd 30f
C10 hn vdd 30f
C11 fp vss 10f
C12 fn vss 10f
C13 bs vss 3f
C14 bsb vss 3f
C15 cp pdb 1f
C16 cn pdb 0.9f
.ends bouts_driver
