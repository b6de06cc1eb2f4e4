.subckt bouts_bias vdd vss iref pd range ibias vcm

* CONTROL
XMpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMwn1 wideb range wn vss sg13_lv_nmos w=0.5u l=0.13u
XMwn2 wn pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMwp1 wideb range vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMwp2 wideb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* REFERENCE DIODE
* A self-cascode pair: the lower device sits in triode near 0.15 V and the upper one shields it,
* so the mirror holds its ratio while its drain moves from 0.26 V (ss) to 0.70 V (ff).
* The diode conducts the bench current in power-down as well, so its gate line never moves.
XMra iref iref rm vss sg13_lv_nmos w=16u l=0.5u ng=2         ; W/L 4 times the lower device
XMrb rm iref rs vss sg13_lv_nmos w=4u l=1u                   ; 4 um2 a device keeps the mirror near 1 % sigma
XMrs rs vdd vss vss sg13_lv_nmos w=2u l=0.13u                ; always on, matches the mirror's power-down switch

* NMOS MIRROR, 20 UA INTO THE PMOS REFERENCE
* Twice the unit current halves the slewing time of the PMOS gate lines at wake.
XMna pc iref nm vss sg13_lv_nmos w=32u l=0.5u ng=4
XMnb nm iref ns vss sg13_lv_nmos w=8u l=1u ng=2
XMns ns pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2           ; power-down switch at the rail

* PMOS REFERENCE WITH CASCODE BIAS
* pc sits 0.2 V under pb, which leaves that much across every lower PMOS of the mirrors.
XMps0 ps0 pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; rail switch, 10 mV drop, copied in every branch
XMp10 px0 pb ps0 vdd sg13_lv_pmos w=8u l=0.35u ng=2          ; short and narrow for little gate charge at wake
XMp20 pb pc px0 vdd sg13_lv_pmos w=8u l=0.35u ng=2
XRcas pb pc vss rppd w=2u l=77.1u b=0                        ; 10 kohm, 0.2 V at 20 uA

* IBIAS, 10 UA AND 30 UA MORE IN THE WIDE RANGE
* The cascode keeps the current within 0.5 % over a port voltage of 0.3 to 0.6 V.
XMps1 ps1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u
XMp11 px1 pb ps1 vdd sg13_lv_pmos w=4u l=0.35u
XMp21 ibias pc px1 vdd sg13_lv_pmos w=4u l=0.35u
XMps3 ps3 wideb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3       ; range switch at the rail, three units
XMp13 px3 pb ps3 vdd sg13_lv_pmos w=12u l=0.35u ng=3
XMp23 ibias pc px3 vdd sg13_lv_pmos w=12u l=0.35u ng=3

* VCM
* Three 10 uA units into one third of 60 kohm give the same 0.6 V with a third of the time
* constant, so vcm settles within the wake time behind the CMFB gate load.
XMpsv psv pd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMp1v pxv pb psv vdd sg13_lv_pmos w=12u l=0.35u ng=3
XMp2v vcm pc pxv vdd sg13_lv_pmos w=12u l=0.35u ng=3
XRcm vcm vss vss rppd w=3u l=229.7u b=0                      ; 20 kohm, 0.600 V at tt

* POWER-DOWN CLAMPS
XMcb pb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMcc pc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMci ibias pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends bouts_bias
