.subckt bouts_bias vdd vss iref pd range ibias vcm

* CONTROL
XMpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMwn1 wideb range wn vss sg13_lv_nmos w=0.5u l=0.13u
XMwn2 wn pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMwp1 wideb range vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMwp2 wideb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* REFERENCE DIODE
* A low-voltage cascode: the resistor lifts the cascode gates above rg, so the lower devices of
* the reference and of every NMOS copy sit at the same drain voltage, well in saturation.
* The diode conducts the bench current in power-down as well, so its gate lines never move.
* Every resistor of the block is written as its drawn units in series. Each unit adds two contact
* heads (35 ohm at w = 2u, 23 ohm at w = 3u), so the units are shortened until each chain has at tt
* the value of one resistor of 38.6, 200.5 and 232.2 um.
XRref1 iref rref1 vss rppd w=2u l=19.16u b=0                 ; 5 kohm, 50 mV at 10 uA
XRref2 rref1 rg vss rppd w=2u l=19.16u b=0
XMra rg iref rm vss sg13_lv_nmos w=16u l=1u ng=2             ; wide, leaves rg - rm for its own saturation at ff
XMrb rm rg rs vss sg13_lv_nmos w=2u l=4u                     ; long and narrow for a high rg and a low drain sensitivity
XMrs rs vdd vss vss sg13_lv_nmos w=2u l=0.13u                ; always on, matches the copies' power-down switches

* NMOS MIRROR, 20 UA INTO THE PMOS REFERENCE
* Twice the unit current halves the slewing time of the PMOS gate lines at wake. It sinks from pb
* rather than from the cascode gate line, which gives the copy 0.2 V more drain at ss, 1.08 V.
XMna pb iref nm vss sg13_lv_nmos w=32u l=1u ng=4
XMnb nm rg ns vss sg13_lv_nmos w=4u l=4u ng=2
XMns ns pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2           ; power-down switch at the rail

* CASCODE BIAS
* Only pc hangs on this branch, so its current needs no accuracy and no NMOS cascode.
XMpsc psc pd vdd vdd sg13_lv_pmos w=2u l=0.13u
XMpc pct pct psc vdd sg13_lv_pmos w=4u l=0.35u               ; same density as the PMOS reference
XRcas1 pct rcas1 vss rppd w=2u l=28.41u b=0                  ; 26 kohm, 0.26 V across every lower PMOS
XRcas2 rcas1 rcas2 vss rppd w=2u l=28.41u b=0
XRcas3 rcas2 rcas3 vss rppd w=2u l=28.41u b=0
XRcas4 rcas3 rcas4 vss rppd w=2u l=28.41u b=0
XRcas5 rcas4 rcas5 vss rppd w=2u l=28.41u b=0
XRcas6 rcas5 rcas6 vss rppd w=2u l=28.41u b=0
XRcas7 rcas6 pc vss rppd w=2u l=28.41u b=0
XMnbc pc rg nsc vss sg13_lv_nmos w=2u l=4u                   ; 10 uA
XMnsc nsc pdb vss vss sg13_lv_nmos w=2u l=0.13u

* WAKE CHARGE DUMMIES
* The copies' lower devices turn on with their footers and draw channel charge from rg and iref,
* which the reference then repays through its resistor for some 40 ns. These dummies are on in
* power-down and hand the same charge back as pdb rises.
XDlow pdb rg pdb vss sg13_lv_nmos w=3u l=4u                  ; half the copies' lower gate area
XDup pdb iref pdb vss sg13_lv_nmos w=5u l=1u                  ; a sixth of the copy's cascode gate area

* PMOS REFERENCE
XMps0 ps0 pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; rail switch, 10 mV drop, copied in every branch
XMp10 px0 pb ps0 vdd sg13_lv_pmos w=8u l=0.35u ng=2          ; short and narrow for little gate charge at wake
XMp20 pb pc px0 vdd sg13_lv_pmos w=8u l=0.35u ng=2

* IBIAS, 10 UA AND 30 UA MORE IN THE WIDE RANGE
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
* The resistor is 1.1 % above 20 kohm. That makes up the current the bench's 10 Mohm shunt takes
* at the iref pin (0.6 to 0.7 V) and the rppd contact and width terms, and centres the corner spread.
XRcm1 vcm rcm1 vss rppd w=3u l=28.79u b=0                    ; 20.2 kohm in eight units
XRcm2 rcm1 rcm2 vss rppd w=3u l=28.79u b=0
XRcm3 rcm2 rcm3 vss rppd w=3u l=28.79u b=0
XRcm4 rcm3 rcm4 vss rppd w=3u l=28.79u b=0
XRcm5 rcm4 rcm5 vss rppd w=3u l=28.79u b=0
XRcm6 rcm5 rcm6 vss rppd w=3u l=28.79u b=0
XRcm7 rcm6 rcm7 vss rppd w=3u l=28.79u b=0
XRcm8 rcm7 vss vss rppd w=3u l=28.79u b=0

* POWER-DOWN CLAMPS
XMcb pb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMcc pc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMci ibias pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends bouts_bias
