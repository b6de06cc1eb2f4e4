.subckt bouts_mfb vdd vss dp dn inp inn outp outn range pd

* Fully differential Rauch low-pass, Q = 0.707, DC gain -1 per side.
* Wide range: R1 = R2 = 10k, R3 = 5k, C1 = 11.25p single-ended (5.63p floating), C2 = 2.81p.
* Narrow range doubles every R and C (RC x4, 1 MHz). The dp half feeds inp and takes its feedback
* from outn, so bs = 1 puts outp above outn.

* RANGE DECODE
* The capacitor switches open in power-down too. Their gates at vdd would otherwise leak about 1 uA
* into outputs that the receiver holds near vss (ff, 1.32 V, 85 C).
XMrbn1 narrow range vss vss sg13_lv_nmos w=0.5u l=0.13u  ; NOR(range, pd), logic only
XMrbn2 narrow pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMrbp1 narrowpu range vdd vdd sg13_lv_pmos w=2u l=0.13u
XMrbp2 narrow pd narrowpu vdd sg13_lv_pmos w=2u l=0.13u

* RANGE SWITCH DRIVE
* The range switches open in power-down as well. With their gates at range the receiver's low
* level on their channels would draw about 0.8 uA of gate current from the range pin (ff, 1.32 V,
* 85 C). wide = NOR(rangeb, pd).
XMrn rangeb range vss vss sg13_lv_nmos w=0.5u l=0.13u
XMrp rangeb range vdd vdd sg13_lv_pmos w=1u l=0.13u
XMwn1 wide rangeb vss vss sg13_lv_nmos w=2u l=0.13u
XMwn2 wide pd vss vss sg13_lv_nmos w=2u l=0.13u
XMwp1 widepu pd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2   ; 240 um2 of switch gate on within 1 ns at ss
XMwp2 wide rangeb widepu vdd sg13_lv_pmos w=16u l=0.13u ng=2

* WAKE CLAMP PULSE
* C1 and C2 keep whatever the receiver left across them during sleep, and that charge would ring
* out through the loop for longer than the wake limit. clamp is high after pd falls and shorts C1
* and both C2, the idle state of the network, until the core is awake: about 40 ns in the wide
* range and 90 ns in the narrow range, where the core's bias line charges four times slower. It
* stays low in sleep, so the receiver sees no load.
XRdw pd delayw vss rppd w=0.5u l=195u b=0                ; 100k
XCdw delayw vss cap_cmim w=20u l=20u                     ; 0.6p, about 40 ns to the threshold
XRdn pd delayn vss rppd w=0.5u l=195u b=0
XCdn delayn vss cap_cmim w=34.6u l=34.6u                 ; 1.8p, about 90 ns
* delayb = AOI22(range, delayw, rangeb, delayn)
XMan1 delayb range an1 vss sg13_lv_nmos w=1u l=0.13u
XMan2 an1 delayw vss vss sg13_lv_nmos w=1u l=0.13u
XMan3 delayb rangeb an3 vss sg13_lv_nmos w=1u l=0.13u
XMan4 an3 delayn vss vss sg13_lv_nmos w=1u l=0.13u
XMap1 ap1 range vdd vdd sg13_lv_pmos w=2u l=0.13u
XMap2 ap1 delayw vdd vdd sg13_lv_pmos w=2u l=0.13u
XMap3 delayb rangeb ap1 vdd sg13_lv_pmos w=2u l=0.13u
XMap4 delayb delayn ap1 vdd sg13_lv_pmos w=2u l=0.13u
* clamp = NOR(pd, delayb), high only while pd is low and the selected delay still high
XMn1 clamp pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMn2 clamp delayb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp1 nor1 pd vdd vdd sg13_lv_pmos w=4u l=0.13u           ; series pair drives the clamp gates in a few ns
XMp2 clamp delayb nor1 vdd sg13_lv_pmos w=4u l=0.13u
XMcn clampb clamp vss vss sg13_lv_nmos w=1u l=0.13u
XMcp clampb clamp vdd vdd sg13_lv_pmos w=2u l=0.13u
* Transmission gates, since the receiver may leave the network near either rail
XMkn xp clamp xn vss sg13_lv_nmos w=40u l=1u ng=4        ; long channel for the low threshold at mid-rail
XMkp xp clampb xn vdd sg13_lv_pmos w=40u l=0.5u ng=4     ; conducts when the X nodes sit high
XMk2pn outn clamp inp vss sg13_lv_nmos w=20u l=1u ng=2   ; C2 of 2.8p or 5.6p in a few ns
XMk2pp outn clampb inp vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMk2nn outp clamp inn vss sg13_lv_nmos w=20u l=1u ng=2
XMk2np outp clampb inn vdd sg13_lv_pmos w=20u l=0.5u ng=2

* P HALF
* Every signal resistor is drawn from one 5k unit (w = 2u for matching), so each 10k half is two
* units in series. Their extra pair of contact heads stands in for the 0.3 um of body that a single
* 77.1 um strip had, and a half reads 9994 ohm against 9998.
XR1pa1 dp r1pd vss rppd w=2u l=38.4u b=0                 ; R1pa, 10k
XR1pa2 r1pd r1p vss rppd w=2u l=38.4u b=0
XR1pb1 r1p r1px vss rppd w=2u l=38.4u b=0                ; R1pb, 10k, bypassed in wide
XR1pb2 r1px xp vss rppd w=2u l=38.4u b=0
XS1p r1p wide xp vss sg13_lv_nmos w=30u l=1u ng=2        ; Ron < 1k at ss, 1.08 V, -40 C
XR2pa1 outn r2po vss rppd w=2u l=38.4u b=0
XR2pa2 r2po r2p vss rppd w=2u l=38.4u b=0
XR2pb1 r2p r2px vss rppd w=2u l=38.4u b=0
XR2pb2 r2px xp vss rppd w=2u l=38.4u b=0
XS2p r2p wide xp vss sg13_lv_nmos w=30u l=1u ng=2
XR3pa xp r3p vss rppd w=2u l=38.4u b=0                   ; 5k, one unit
XR3pb r3p inp vss rppd w=2u l=38.4u b=0
XS3p r3p wide inp vss sg13_lv_nmos w=60u l=1u ng=4       ; Ron < 500 at ss, 1.08 V, -40 C
XC2pa inp outn cap_cmim w=43.3u l=43.3u                  ; 2.81p, bottom plate on the output
XC2pb c2p outn cap_cmim w=43.3u l=43.3u
XT2p inp narrow c2p vss sg13_lv_nmos w=40u l=1u ng=4     ; on the virtual-ground side, so its Ron barely moves

* N HALF
XR1na1 dn r1nd vss rppd w=2u l=38.4u b=0
XR1na2 r1nd r1n vss rppd w=2u l=38.4u b=0
XR1nb1 r1n r1nx vss rppd w=2u l=38.4u b=0
XR1nb2 r1nx xn vss rppd w=2u l=38.4u b=0
XS1n r1n wide xn vss sg13_lv_nmos w=30u l=1u ng=2
XR2na1 outp r2no vss rppd w=2u l=38.4u b=0
XR2na2 r2no r2n vss rppd w=2u l=38.4u b=0
XR2nb1 r2n r2nx vss rppd w=2u l=38.4u b=0
XR2nb2 r2nx xn vss rppd w=2u l=38.4u b=0
XS2n r2n wide xn vss sg13_lv_nmos w=30u l=1u ng=2
XR3na xn r3n vss rppd w=2u l=38.4u b=0
XR3nb r3n inn vss rppd w=2u l=38.4u b=0
XS3n r3n wide inn vss sg13_lv_nmos w=60u l=1u ng=4
XC2na inn outp cap_cmim w=43.3u l=43.3u
XC2nb c2n outp cap_cmim w=43.3u l=43.3u
XT2n inn narrow c2n vss sg13_lv_nmos w=40u l=1u ng=4

* FLOATING C1
* Each value is split into two antiparallel halves, so both X nodes carry the same bottom plate.
* C1a gives up the input pole's 1.05p, which joins it through S1 in the wide range, and C1b takes
* it back, so C1 is 5.63p wide and 11.26p narrow.
XC1a1 xp xn cap_cmim w=39.03u l=39.03u                   ; 2 x 2.29p = 4.58p floating
XC1a2 xn xp cap_cmim w=39.03u l=39.03u
XC1b1 c1p c1n cap_cmim w=47.15u l=47.15u                 ; 2 x 3.33p = 6.67p floating, added in narrow
XC1b2 c1n c1p cap_cmim w=47.15u l=47.15u
XT1p xp narrow c1p vss sg13_lv_nmos w=100u l=1u ng=10    ; two in series with C1b, 100u keeps the zero far
XT1n xn narrow c1n vss sg13_lv_nmos w=100u l=1u ng=10

* INPUT POLE
* Above its crossover the op-amp keeps a gain near one, set by its nulling resistor's zero, so from
* 20 MHz on the stopband fell only with R1 and C1, 20 dB a decade. A capacitor at the middle of R1
* adds a pole at about 15 MHz in the narrow range, ahead of the loop, 10 kohm from the driver. No
* switch may sit in series with it, since its node carries the bitstream's edges. In the wide range
* S1 puts it on X, so it is taken out of C1a there and put into C1b.
XCpa r1p r1n cap_cmim w=18.7u l=18.7u                    ; 2 x 0.52p floating, 15 MHz against 10k || 10k
XCpb r1n r1p cap_cmim w=18.7u l=18.7u

* PLATE TIES
* In the wide range C1b and C2b are cut off by open switches and their free plates would float,
* so the DC operating point had no solution at ss, -40 C. The ties hold those plates at vss, the
* same on both halves, so a change of range steps only the common mode. They open in power-down
* with the range switches. Held on by the range pin, they let a receiver at 0.6 V on the outputs
* draw 5.7 uA a side through R2, R3 and the off T switches, whose 1 um channels leak (ff, 85 C).
XJ1p c1p wide vss vss sg13_lv_nmos w=0.5u l=0.13u
XJ1n c1n wide vss vss sg13_lv_nmos w=0.5u l=0.13u
XJ2p c2p wide vss vss sg13_lv_nmos w=0.5u l=0.13u
XJ2n c2n wide vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends bouts_mfb
