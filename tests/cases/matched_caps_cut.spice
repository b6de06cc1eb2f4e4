* Core netlist cut short in the middle of a capacitor
.subckt core inp inn outp outn sensp sensn vss
X0 xopamp_gatep inp tail vss sg13_lv_nmos w=10u l=1u
C0 inp vss 10f
C1 inn vss 1e-14
C2 inp inn 1f
C3 inp xopamp_gaten 0.5f
C4 xopamp_gatep inn 4e-16
C5 xopamp_gatep
+ vss 20f
C6 xopamp_gaten vss 20f
C7 outp vss 0.1p
C8 outn vss 0.1p
C9 xopamp_gatep outp 5f
C10 xopamp_gaten outn 5f
C11 xopamp_millerp vss 2f
C12 xopamp_millern vss 2f
C13 sensp vss
