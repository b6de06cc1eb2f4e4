.subckt bouts_driver vdd vss bs bsb pd dp dn

* POWER-DOWN DECODE
XMpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u

* P SIDE
* The gate sets the edge balance. Its NMOS is narrower than a plain inverter's so that the slow
* NMOS output edge is made up for ahead of it, and the two sides then cancel what remains.
XMgnp cp bs gmp vss sg13_lv_nmos w=6u l=0.13u ng=2          ; 4.4 mV threshold sigma, width sets the fall against the rise
XMgep gmp pdb vss vss sg13_lv_nmos w=16u l=0.13u ng=4        ; enable, wide so that its drop barely enters the edge
XMgpp cp bs vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2          ; 1.6 mV sigma, drives the 67 fF output gates
XMgfp cp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u             ; holds the rest state in power-down
XMhp hp pd vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12          ; header, a third of the 100 ohm high-side resistance
XMopp dp cp hp vdd sg13_lv_pmos w=30u l=0.13u ng=6            ; 100 ohm with the header, equal to the low side
XMonp dp cp fp vss sg13_lv_nmos w=9.6u l=0.13u ng=3           ; 100 ohm with the footer
XMfp fp pdb vss vss sg13_lv_nmos w=19u l=0.13u ng=5          ; footer, a third of the low-side resistance, 3.8u fingers on the grid

* N SIDE
* Same devices and the same load as the p side, so the common rise-fall difference cancels.
XMgnn cn bsb gmn vss sg13_lv_nmos w=6u l=0.13u ng=2
XMgen gmn pdb vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XMgpn cn bsb vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2
XMgfn cn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMhn hn pd vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12
XMopn dn cn hn vdd sg13_lv_pmos w=30u l=0.13u ng=6
XMonn dn cn fn vss sg13_lv_nmos w=9.6u l=0.13u ng=3
XMfn fn pdb vss vss sg13_lv_nmos w=19u l=0.13u ng=5

.ends bouts_driver
