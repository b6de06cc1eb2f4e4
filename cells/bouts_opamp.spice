.subckt bouts_opamp vdd vss inp inn outp outn cmc ibias range pd

* POWER-DOWN LOGIC
XMpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsleepn sleep pdb vss vss sg13_lv_nmos w=2u l=0.13u                ; drives the header gate
XMsleepp sleep pdb vdd vdd sg13_lv_pmos w=4u l=0.13u

* BIAS DIODE
* Every NMOS current source has its own short-channel footer, sized at the same current per width
* as the diode's, so the footer drops cancel in the mirror ratios.
XMdiode ibias ibias diodefoot vss sg13_lv_nmos w=16u l=1u ng=2     ; 10 or 40 uA
XFdiode diodefoot pdb vss vss sg13_lv_nmos w=4u l=0.13u              ; footer, quarter width
XKbias ibias pd vss vss sg13_lv_nmos w=1u l=0.13u                    ; clamp to vss in power-down

* INPUT PAIR
XMtail tail ibias tailfoot vss sg13_lv_nmos w=32u l=1u ng=4        ; 2 x diode, 20 or 80 uA
XFtail tailfoot pdb vss vss sg13_lv_nmos w=8u l=0.13u
XMinp gatep inp tail vss sg13_lv_nmos w=40u l=1u ng=4              ; 1 uA/um wide, keeps the tail above 150 mV at ss
XMinn gaten inn tail vss sg13_lv_nmos w=40u l=1u ng=4

* FIRST-STAGE LOADS
* The loads follow cmc alone and the bleeds pull the first-stage outputs down whenever the common-mode
* loop throttles them, so a low output common mode turns the output PMOS on even with the input pair off.
XMloadp gatep cmc vdd vdd sg13_lv_pmos w=24u l=0.5u ng=2             ; 1.2 x CMFB diode, tail/2 plus bleed
XMloadn gaten cmc vdd vdd sg13_lv_pmos w=24u l=0.5u ng=2
XMbleedp gatep ibias bleedfootp vss sg13_lv_nmos w=3.2u l=1u       ; 0.2 x diode, 2 or 8 uA
XFbleedp bleedfootp pdb vss vss sg13_lv_nmos w=0.8u l=0.13u
XMbleedn gaten ibias bleedfootn vss sg13_lv_nmos w=3.2u l=1u
XFbleedn bleedfootn pdb vss vss sg13_lv_nmos w=0.8u l=0.13u
XKgatep gatep pdb vdd vdd sg13_lv_pmos w=1u l=0.13u                  ; output PMOS off in power-down
XKgaten gaten pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT STAGE
* The output PMOS must be wide to stay saturated at 0.14 V, so it leaks too much on its own in power-down.
* A shared short-channel header stacks with it, and carries only common-mode current when active.
XHout outsupply sleep vdd vdd sg13_lv_pmos w=1000u l=0.13u ng=50     ; a few mV at 2 x 400 uA
XMoutp outp gatep outsupply vdd sg13_lv_pmos w=1600u l=0.2u ng=80    ; 0.25 uA/um at ss, 85 C, wide
XMoutn outn gaten outsupply vdd sg13_lv_pmos w=1600u l=0.2u ng=80
XMsinkp outp ibias sinkfootp vss sg13_lv_nmos w=112u l=1u ng=14    ; 7 x diode, near 8 x with the drain at mid-rail
XFsinkp sinkfootp pdb vss vss sg13_lv_nmos w=28u l=0.13u
XMsinkn outn ibias sinkfootn vss sg13_lv_nmos w=112u l=1u ng=14
XFsinkn sinkfootn pdb vss vss sg13_lv_nmos w=28u l=0.13u

* MILLER COMPENSATION
XRzp gatep millerp vss rppd w=2u l=12u b=0                           ; nulling resistor, about 1.6 kohm
XCcp millerp outp cap_cmim w=25.8u l=25.8u                           ; 1 pF, bottom plate on the output
XRzn gaten millern vss rppd w=2u l=12u b=0
XCcn millern outn cap_cmim w=25.8u l=25.8u

.ends bouts_opamp
