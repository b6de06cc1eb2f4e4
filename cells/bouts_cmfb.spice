.subckt bouts_cmfb vdd vss sensp sensn vcm cmc ibias pd

* POWER-DOWN LOGIC
XMpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u

* COMMON-MODE SENSE
XRsensep sensp sensrp vss rppd w=0.5u l=96u b=0                      ; 50 kohm, sense settles within 35 ns of an output step
XRsensen sensn sensrn vss rppd w=0.5u l=96u b=0
* The sense opens in power-down, so that the receiver driving the outputs sees no DC path between
* them. The switches are PMOS, since near vcm an NMOS barely conducts at ss, -40 C.
XSsensep sensrp pd sense vdd sg13_lv_pmos w=12u l=0.25u ng=2           ; about 2 kohm at ss, -40 C, 4 % of the resistor
XSsensen sensrn pd sense vdd sg13_lv_pmos w=12u l=0.25u ng=2
XCsensep sensp sense cap_cmim w=16.3u l=16.3u                        ; 0.4 pF, passes fast output steps to the error pair
XCsensen sensn sense cap_cmim w=16.3u l=16.3u

* ERROR AMPLIFIER
* The sense side drives cmc, so a high output common mode opens the first-stage trim sources and
* pulls the outputs down.
XMtail tail ibias tailfoot vss sg13_lv_nmos w=32u l=1u ng=4          ; 2 x op-amp diode, 20 or 80 uA
XFtail tailfoot pdb vss vss sg13_lv_nmos w=8u l=0.13u
XMsense cmc sense tail vss sg13_lv_nmos w=40u l=1u ng=4              ; weak inversion, gm sets the output common-mode error
XMref ref vcm tail vss sg13_lv_nmos w=40u l=1u ng=4
XMdiode cmc cmc vdd vdd sg13_lv_pmos w=30u l=0.75u ng=2              ; long like the trims, for their flicker noise
XMdioderef ref ref vdd vdd sg13_lv_pmos w=30u l=0.75u ng=2
XKcmc cmc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u                      ; trim sources off in power-down

.ends bouts_cmfb
