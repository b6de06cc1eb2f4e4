.subckt bouts_opamp vdd vss inp inn outp outn cmc ibias range pd

* POWER-DOWN LOGIC
XMpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsleepn sleep pdb vss vss sg13_lv_nmos w=2u l=0.13u                 ; drives the 1000u header gate
XMsleepp sleep pdb vdd vdd sg13_lv_pmos w=4u l=0.13u

* BIAS DIODE
* Each NMOS current source has its own short-channel footer at a quarter of its width, so every
* footer drops the same few millivolts and the mirror ratios hold.
XMdiode ibias ibias diodefoot vss sg13_lv_nmos w=16u l=1u ng=2       ; 10 or 40 uA, same L as every mirror
XFdiode diodefoot pdb vss vss sg13_lv_nmos w=4u l=0.13u
XKbias ibias pd vss vss sg13_lv_nmos w=1u l=0.13u                    ; holds the mirrors off in power-down

* INPUT PAIR
XMtail tail ibias tailfoot vss sg13_lv_nmos w=32u l=1u ng=4          ; 2 x diode, 20 or 80 uA
XFtail tailfoot pdb vss vss sg13_lv_nmos w=8u l=0.13u
XMinp gatep inp tail vss sg13_lv_nmos w=80u l=1u ng=8                ; 0.5 uA/um, weak inversion for the most gm per noise current
XMinn gaten inn tail vss sg13_lv_nmos w=80u l=1u ng=8
* The catch pair takes the tail current when the inputs fall below ibias, as at wake with the outputs
* left near vss, so the first stage still turns the output PMOS on. Awake the inputs sit about 0.2 V
* above ibias and the pair carries under 0.1 % of the tail.
XMcatchp gatep ibias tail vss sg13_lv_nmos w=40u l=1u ng=4           ; 29 uA a side at ss, -40 C with the tail in triode
XMcatchn gaten ibias tail vss sg13_lv_nmos w=40u l=1u ng=4

* FIRST-STAGE LOADS
* The loads take their gate from the average of the two first-stage outputs, so they are diodes to the
* common mode and current sources to the difference. This keeps the tail's output conductance, fed back
* through the filter's common-mode divider, from closing a positive common-mode loop above unity gain,
* and lets the bleeds turn the output PMOS on through the 1:30 mirror when the input pair is off.
XMloadp gatep loadgate outsupply vdd sg13_lv_pmos w=80u l=0.2u ng=4  ; 1:30 mirror to the output PMOS, 4 or 15 uA
XMloadn gaten loadgate outsupply vdd sg13_lv_pmos w=80u l=0.2u ng=4
XRavgp gatep loadgate vss rppd w=0.5u l=193u b=0                     ; 100 kohm, about 2 dB of differential gain
XRavgn gaten loadgate vss rppd w=0.5u l=193u b=0
XCavgp gatep loadgate cap_cmim w=14.1u l=14.1u                       ; 0.3 pF, keeps the average flat past the crossover
XCavgn gaten loadgate cap_cmim w=14.1u l=14.1u
XMtrimp gatep cmc vdd vdd sg13_lv_pmos w=34u l=0.75u ng=2            ; 1.13 x CMFB diode so its pair balances, 10 or 40 uA
XMtrimn gaten cmc vdd vdd sg13_lv_pmos w=34u l=0.75u ng=2
XMbleedp gatep ibias bleedfootp vss sg13_lv_nmos w=6.5u l=1u         ; 0.4 x diode, 30 times its current beats the sinks
XFbleedp bleedfootp pdb vss vss sg13_lv_nmos w=1.6u l=0.13u
XMbleedn gaten ibias bleedfootn vss sg13_lv_nmos w=6.5u l=1u
XFbleedn bleedfootn pdb vss vss sg13_lv_nmos w=1.6u l=0.13u
XKgatep gatep pdb vdd vdd sg13_lv_pmos w=1u l=0.13u                  ; loads and output PMOS off in power-down
XKgaten gaten pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT STAGE
* The output PMOS is wide enough to stay saturated with 0.14 V across it, and on its own it would
* leak about 1.5 uA a side in power-down at ff, 85 C. The shared header stacks with it and carries only
* common-mode current when active.
XHout outsupply sleep vdd vdd sg13_lv_pmos w=1000u l=0.13u ng=50     ; about 3 mV at 2 x 520 uA
XMoutp outp gatep outsupply vdd sg13_lv_pmos w=2400u l=0.2u ng=120    ; 0.22 uA/um at ss, 85 C, wide
XMoutn outn gaten outsupply vdd sg13_lv_pmos w=2400u l=0.2u ng=120
XMsinkp outp ibias sinkfootp vss sg13_lv_nmos w=168u l=1u ng=21      ; 10.5 x diode, 12 to 13 x with the drain at mid-rail
XFsinkp sinkfootp pdb vss vss sg13_lv_nmos w=42u l=0.13u
XMsinkn outn ibias sinkfootn vss sg13_lv_nmos w=168u l=1u ng=21
XFsinkn sinkfootn pdb vss vss sg13_lv_nmos w=42u l=0.13u

* MILLER COMPENSATION
XRzp gatep millerp vss rppd w=2u l=12u b=0                           ; 1.6 kohm, zero near the wide-range crossover
XCcp millerp outp cap_cmim w=25.8u l=25.8u                           ; 1 pF, bottom plate on the output
XRzn gaten millern vss rppd w=2u l=12u b=0
XCcn millern outn cap_cmim w=25.8u l=25.8u

.ends bouts_opamp
