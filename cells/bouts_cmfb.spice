.subckt bouts_cmfb vdd vss sensp sensn vcm cmc ibias pd

* POWER-DOWN LOGIC
XMpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u

* COMMON-MODE SENSE
XRsensep sensp sense vss rppd w=0.5u l=385u b=0                      ; 200 kohm, light load on the outputs
XRsensen sensn sense vss rppd w=0.5u l=385u b=0
XCsensep sensp sense cap_cmim w=8.2u l=8.2u                          ; 0.1 pF, keeps the sense flat past the loop crossover
XCsensen sensn sense cap_cmim w=8.2u l=8.2u

* ERROR AMPLIFIER
* The sense side drives cmc, so a high output common mode opens the first-stage loads and pulls the outputs down.
XMtail tail ibias tailfoot vss sg13_lv_nmos w=32u l=1u ng=4        ; 2 x op-amp diode, 20 or 80 uA
XFtail tailfoot pdb vss vss sg13_lv_nmos w=8u l=0.13u
XMsense cmc sense tail vss sg13_lv_nmos w=8u l=1u                    ; low gm per current sets the loop crossover
XMref ref vcm tail vss sg13_lv_nmos w=8u l=1u
XMdiode cmc cmc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMdioderef ref ref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XKcmc cmc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u                      ; loads off in power-down

.ends bouts_cmfb
