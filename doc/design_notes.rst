Design notes
============

Each design failure met while building BOUTS, with its cause and fix, and the figures that later
work rests on. Every figure names the run that made it and whether it comes from the schematic, an
extracted layout or the model.

Filter network
--------------

Wake clamp stuck on
   The first network held the C1 clamp closed in normal operation. A scratch AC run of the network
   around an ideal amplifier (not a product bench) gave a corner of 19 kHz in the narrow range and
   97 kHz in the wide range. The pulse logic had its NOR output and inverter output named the wrong
   way round, so ``clamp`` was the complement of the intended pulse. The NOR now drives ``clamp``
   directly and the inverter makes ``clampb``. The same scratch run then gave 0.995 MHz and 3.90 MHz
   at tt, 0.81 to 0.83 MHz and 3.14 to 3.23 MHz at ss, and 1.21 to 1.24 MHz and 4.75 to 4.90 MHz at
   ff (schematic network, ideal amplifier), which leaves room for the op-amp's own shift.

DC operating point at ss, -40 C
   At ss, -40 C the ac, loop, idle, tone and asym benches found their operating point only through
   ngspice's transient fallback, after gmin and source stepping had failed. A run with 1 Gohm from
   each free capacitor plate to vss converged by plain gmin stepping (ac and loop benches, ss, -40 C,
   wide range, schematic), which points at nodes with no DC path rather than at a second solution.
   Three such nodes were found:

   - In the wide range C1b and C2b are cut off by open switches, so their free plates (c1p, c1n, c2p,
     c2n) were held only by the leakage of those switches, which is smallest at ss, -40 C. Four
     short NMOS ties, gated by range, now hold these plates at vss in the wide range, the same on both
     halves.
   - The bench ADC clock started low, so each hold capacitor sat behind an open switch at the
     operating point. The clock now starts in its track phase. The sampling instants are unchanged.
   - The loop bench fed the core from an ideal 40 uA source with 1 Mohm across it. With the real
     bias block in its place the loop bench converges at every corner (scratch run of the loop bench
     with bouts_bias, tt, ss and ff at -40 C, both ranges).

   With these changes the ac, idle, tone and asym benches converge at ss, -40 C without the fallback
   in both ranges (each deck cut to a 5 ns transient, schematic). The ac figures did not move:
   0.808 and 3.117 MHz before, 0.808 and 3.119 MHz after (ac bench, ss, -40 C, schematic).

Stopband
   The noise that folds into the ADC's band comes from 10 to 80 MHz. Once the model took the
   transistors' own closed loop (Linearity model), the pattern alone through it read 1 to 4 dB less
   SFDR than through the ideal Butterworth of the same corner. The closed loop fell at 20 dB a
   decade from about 20 MHz on: -51.4, -60.6 and -70.2 dB at 20, 40 and 80 MHz at tt against the
   ideal -52.7, -64.7 and -76.8 dB.

   To find what sets it, a scratch copy of the model's AC deck put zero-volt sources in the network's
   output connections, in the core's outputs and in the ADC branches (network, core and bias as
   built then, extracted core, narrow range, each corner at its own temperature, 2026-12-20). The
   currents are per side, into the output node:

   ======  =====  ========  ========  ========  ===========  ===========  ==========
   Corner  f      vo        vX        vi        Network      Core         ADC branch
   ======  =====  ========  ========  ========  ===========  ===========  ==========
   tt      20 M   -51.5 dB  -35.7 dB  -55.1 dB  1.10 uA      1.29 uA      0.17 uA
   tt      40 M   -60.7 dB  -41.6 dB  -60.7 dB  0.53 uA      0.59 uA      0.12 uA
   tt      80 M   -70.2 dB  -47.3 dB  -68.6 dB  0.24 uA      0.21 uA      0.08 uA
   ss      40 M   -64.3 dB  -42.9 dB  -64.6 dB  0.44 uA      0.51 uA      0.09 uA
   ff      40 M   -57.0 dB  -40.0 dB  -56.8 dB  0.65 uA      0.71 uA      0.17 uA
   ======  =====  ========  ========  ========  ===========  ===========  ==========

   The levels are for a drive of 1 V between dp and dn. Above 20 MHz the output equals the op-amp's
   own input within 1 to 3 dB (vo/vi reads 1.50, 1.01 and 0.83 at 20, 40 and 80 MHz at tt): the
   nulling resistor's zero leaves the op-amp a gain near one above its 40 MHz crossover. Its input
   follows the X node through R3 and C2, and the X node falls only with R1 and C1. The network's
   feedthrough current into the output and the core's current nearly cancel, within 15 to 30 %, and
   the ADC's 1 pF turns the rest into the output voltage. Neither the ADC branch nor the second
   stage sets the slope. Everything above 20 MHz passes through the X node, so a pole ahead of it
   lowers every path alike and leaves the loop alone.

   The sfdr row before any change, on the model that takes the transistors' closed loop (model
   bench, ten samples at each corner and temperature end, extracted core as built then,
   2026-12-20):

   ======  =====  ======================================================  ============  ===========
   Corner  Temp   SFDR of samples 1 to 10 (dBc)                           Loop alone    Butterworth
   ======  =====  ======================================================  ============  ===========
   tt      -40 C  73.2 73.6 73.3 73.3 73.2 73.5 73.3 73.7 73.2 73.3       73.3 to 73.6  75.4 to 75.5
   tt      85 C   73.0 73.0 73.0 72.8 72.7 73.1 72.8 73.2 72.9 72.8       72.9 to 73.2  75.9 to 76.0
   ss      -40 C  76.2 76.0 76.3 76.5 76.1 76.4 76.1 76.3 76.5 75.5       76.3 to 76.6  78.8 to 78.9
   ss      85 C   72.4 71.5 70.4 72.0 72.2 72.1 72.9 71.8 71.5 72.4       75.2 to 75.4  79.3 to 79.4
   ff      -40 C  69.4 69.5 69.4 69.4 69.3 69.7 69.2 69.6 69.3 69.4       69.3 to 69.8  70.4 to 70.5
   ff      85 C   68.5 68.5 68.5 68.3 68.3 68.6 68.4 68.7 68.4 68.4       68.4 to 68.7  71.0 to 71.1
   ======  =====  ======================================================  ============  ===========

   Loop alone is the pattern through the closed loop with an ideal drive, a linear op-amp and no
   noise, and Butterworth the same through the ideal filter of the same corner. The SFDR lost to
   the stopband was 0.7 to 4.1 dB, and the worst figure 68.3 dBc (ff, 85 C, sample 5). At ss, 85 C
   the op-amp's hd3 (-72 to -74 dBc) already set the figure.

   Three placements of the pole were tried, each aimed at about 15 MHz in the narrow range (model
   and tone benches, extracted core, 2026-12-20):

   1. R1a split into two 5 kohm halves, 1.4 pF floating between the p and n middles, no switch.
      The pole lay near 15 MHz narrow and 21 MHz wide, and the sfdr row read 71.6 dBc at worst (ss,
      85 C, sample 5) and 72.9 to 73.5 dBc at ff, with the stopband 1.3 to 3.8 dB better than the
      ideal Butterworth. But the tone bench's hd3 at tt, narrow rose from -76.5 to -75.1 dBc, and the
      same run with a linear 100 ohm driver read -76.6 dBc: the driver's edge currents into 5 kohm
      were four times those into R1, and its output resistance is not linear. The wide corner also
      fell to 2.91 MHz at ss. Undone.
   2. The capacitor at the middle of R1, 10 kohm from the driver, behind long-channel NMOS switches
      in the narrow range only, with plate ties as for C1b. The tone bench at ss, narrow then read
      hd3 at -65.0 dBc (amplitude -0.046 dB). The switch's node carries the bitstream under a 12 MHz
      pole, a few hundred millivolts, and at ss, -40 C its gate drive and so its resistance
      (about 370 ohm) follow that node. Undone.
   3. The capacitor at the middle of R1 with no switch. In the wide range S1 puts it on X, so it is
      taken out of C1a (2 x 2.29 pF) and added to C1b (2 x 3.34 pF), and C1 stays 5.63 pF wide and
      11.26 pF narrow. This is the network as built. The tone at ss reads -77.3 dBc narrow and
      -76.7 dBc wide, the corners 0.782 to 1.204 MHz and 2.969 to 4.763 MHz, and the closed loop
      -56.3, -70.4 and -84.9 dB at 20, 40 and 80 MHz at tt, -40 C, below the ideal filter's -52.5,
      -64.5 and -76.5 dB (model bench, sample 1).

   With the network as built the stopband gives 1.3 to 3.7 dB more SFDR than the ideal Butterworth
   at every corner, temperature end and sample, and the sfdr row reads 71.4 dBc at worst (ss, 85 C,
   sample 7). The 74 dBc stretch row is met at tt and at ss, -40 C, and missed at ff (73.0 to
   73.6 dBc) and at ss, 85 C (71.4 to 73.3 dBc). At ff the full model lies within 0.4 dB of the
   pattern alone through its own closed loop (73.2 to 73.5 dBc), so the pattern and the filter set
   the figure there. At ss, 85 C the op-amp's hd3 (-71.4 to -74.1 dBc) sets it, 9 to 11 dB below the
   pattern alone. The figures are those of the CI run (CPU time, With the drawn stopband), which
   repeats the model runs made here.

Core
----

Common-mode loop positive at DC
   The first core let cmc control the first-stage PMOS loads directly. The tail's finite output
   resistance, fed back through the network's common-mode divider of about 0.5, formed a positive
   common-mode loop with a gain near +26, and the loop gain at the sense ports started at -33. The
   first-stage loads are now a PMOS pair whose gate is the average of the two first-stage outputs
   (100 kohm and 0.3 pF a side). They act as diodes to the common mode and as current sources to the
   difference. cmc drives a separate trim pair, and a fixed NMOS bleed sits on each first-stage node.
   The loads also form a 1:15 mirror with the output PMOS, so with the input pair off the bleeds alone
   turn the outputs up, which is the start-up case. The loop bench now refuses a loop gain that is
   not negative at its lowest frequency.

Output noise over the limit
   The first core gave 149.0, 153.6 and 141.8 uV at tt, ss and ff, 85 C (noise bench, schematic),
   against 150 uV. Read per noise source, the op-amp gave 126 uV at ss, and in it the first-stage
   loads, trims and bleeds outweighed the input pair, since together they carried more current than
   the pair and the loads were short PMOS. Each attempt is given as noise at tt, ss and ff (uV):

   1. Load mirror to the output PMOS from 1:15 to 1:30, half the bleed: 136.0, 139.8, 129.7.
   2. As 1, input pair 80u wide and tail 1.5 times the bias diode: 115.2, 118.6, 109.7. Undone,
      because the loop bench's operating-point check expects a tail of twice the diode current.
   3. As 1, input pair 80u wide, tail kept: 122.8, 126.4, 116.9.
   4. As 3, trims and CMFB diodes at L = 1u: 115.7, 119.5, 109.8. Undone, since the ac bench found no
      operating point at ss, -40 C and the common-mode margin fell to 62.6 degrees.
   5. As 3, trims 20u/0.5u: 123.3, 126.9, 117.3. Undone, as the common-mode error rose to +29 mV.
   6. As 3, trims 34u/0.75u and CMFB diodes 30u/0.75u: 117.8, 121.6, 111.9. This is the cell as
      built. The ratio also brought the output common-mode error from -27 to -4 mV at ss.

   Note that the per-device noise totals that ngspice lists for the kit's OSDI devices do not equal
   the sum of their sources. Only the per-source vectors add up to the total.

Output headroom at ss, 85 C
   The plan's headroom rule (vcm + 0.27 V per side) puts the output at 0.94 V at ss, 85 C, where vcm
   follows the rppd corner to 0.674 V, which would leave the output PMOS about 5 mV above
   saturation. ``make headroom`` runs the tone bench at ss, 85 C in both ranges and prints the
   harmonics with the output PMOS's source-drain voltage against the model's saturation voltage
   (vdss) over one period. The tone bench saves those two vectors only in this run.

   .. list-table::
      :header-rows: 1

      * - Run (ss, 85 C)
        - Peak
        - VSD
        - vdss
        - Margin
        - hd2
        - hd3
      * - Narrow, 1.08 V
        - 0.913 V
        - 166 mV
        - 131 mV
        - 35 mV
        - -85.4 dBc
        - -71.4 dBc
      * - Wide, 1.08 V
        - 0.913 V
        - 163 mV
        - 135 mV
        - 28 mV
        - -91.7 dBc
        - -74.4 dBc

   These come from ``make headroom`` on the schematic of the core as built, with the input pole and
   the sense switches, and the tone bench's 0.5 ns step (2026-12-20). Before those two changes the
   same run read the same margins with hd3 at -71.7 and -74.9 dBc. The short pattern peaks 0.247 V
   above the output common mode, not
   0.27 V, so the output stays near 0.914 V. A first run of the target with the 1 ns step read the
   same margins, but -61.4 and -62.5 dBc in the wide range, which was the numerical error of the
   second harmonic note below. Its check at 1.2 V (-61.7 and -63.3 dBc) carried the same error and
   shows nothing about headroom.

   The model's vdss does not fall below about 4.2 UT in weak inversion, 129 mV at 85 C, whatever the
   width (DC sweep of the output PMOS alone at 2400u and 4800u, L = 0.2u, ss, 85 C). The wide range sits 6 mV above that
   floor at 0.23 uA/um, so a wider output PMOS or a smaller output-stage current could add at most
   those 6 mV, while the gate capacitance that the wake and the second pole see grows with the
   width. The second stage was therefore left as built. A margin of 26 mV is enough because:

   - at 5.2 UT across it, the output PMOS carries 99.4 % of its saturated current;
   - vcm is within 0.7 % of its intended value (5 mV), and the CMFB keeps the output common mode a
     few millivolts below vcm.

   The narrow range's hd3 of -71.4 dBc at ss, 85 C is the largest harmonic of both runs, and the
   largest of every tone run on BOUTS. The model's DC sweep of the loaded op-amp gives -71.4 to
   -74.1 dBc there on the long pattern over ten samples, and that hd3 sets the sfdr row's worst
   figure (Linearity model).

Second harmonic in the wide range
   The tone bench read hd2 at -64.6 dBc at tt and -65.2 dBc at ff in the wide range, against -86.9
   to -100.4 dBc in the narrow range (sign-off run, schematic). In a netlist that is symmetric by
   construction an even harmonic points at an asymmetry or at the simulation. The wide tone at tt
   was run again with the maximum step halved to 0.5 ns and reltol at 1e-5 (tone bench, tt, wide,
   schematic as of the first circuit): hd2 moved from -64.6 to -89.4 dBc and hd3 from -65.5 to
   -80.5 dBc, so the term was the simulation's error. Per side, the 2nd harmonic of outn had been
   13 times that of outp, which no symmetric circuit can give.

   Each setting was then tried alone on the circuit with the plate ties (tone bench, tt, schematic).
   Figures are hd2 and hd3 in dBc, with the wall time of one run while seven others shared the
   machine:

   .. list-table::
      :header-rows: 1

      * - Range
        - Setting
        - hd2
        - hd3
        - Wall time
      * - wide
        - reltol 1e-5, step 1 ns
        - -89.06
        - -80.99
        - 28 min
      * - wide
        - reltol 1e-4, trtol 1, step 1 ns
        - -89.00
        - -80.97
        - 20 min
      * - wide
        - reltol 1e-4, step 0.5 ns
        - -89.69
        - -80.53
        - 13.5 min
      * - wide
        - reltol 1e-4, step 0.25 ns
        - -89.39
        - -80.68
        - 16.4 min
      * - narrow
        - reltol 1e-4, step 0.5 ns
        - -90.66
        - -78.29
        - 14.8 min
      * - narrow
        - reltol 1e-4, step 0.25 ns
        - -90.46
        - -78.31
        - 15.8 min

   The tone bench now runs with a 0.5 ns maximum step. Halving it again moves hd2 and hd3 by at most
   0.3 dB in either range, within the 1 dB that the model's fit needs.

Benches
-------

Comparison in a control block
   The ac and noise benches first wrote their operating-point check as ``if abs(x) < 0.05``. In an
   ngspice control block ``<`` redirects input, so the check never ran. They now use ``lt``.

Edge asymmetry read while the filter settled
   The first asym bench started from an operating point with bs low and measured the first period.
   The high run before the lone-low pulse lasted 200 ns while the filter was still settling, and
   about 1 % of that movement reached dp - dn through the driver's 100 ohm output resistance. The
   settled level read before the lone-low pulse drifted by 1 to 3 mV, which alone gave about -1.07 %
   in the first whole-circuit runs. The bench now plays two periods and measures the second, where
   both pulses follow the same history. The nominal sample at tt then reads -0.010 % (asym bench, tt,
   schematic).

Idle cases in a control loop
   The first idle bench ran its receiver cases as four transients in a ``foreach`` loop with
   ``alterparam`` and ``reset``. Three cases took about 80 s each, and the fourth had not finished
   after 23 minutes, although the same case alone finished in 71 s. The bench now runs the cases as
   three power-downs in one transient, which is also how the block meets bursts in use. The
   reversed differential extreme was dropped, since the circuit is symmetric.

Bias stand-ins in the loop bench
   The loop bench fed the core from an ideal bias current and an ideal 0.6 V behind 10 kohm. It now
   contains the bias block, fed from the bench reference as in the other benches. The common-mode
   margin fell by 0.9 to 3.0 degrees, to 64.6 degrees at worst (ff, wide, -40 C, against 66.5 degrees
   with the stand-ins), and the differential margin moved by less than 0.5 degrees (loop bench, tt,
   ss and ff, both ranges, -40 and 85 C, 2026-12-20, schematic).

Driver resistance in the AC benches
   The ac and noise benches drove the network through 60 ohm, while the driver is sized to 100 ohm.
   The harness now holds a copy of the driver on its own supply with bs high and 60 uA out of each
   output, and the control block sets the source resistance to the mean of its high-side and
   low-side resistance at the corner. A DC run of the driver alone under the same load gave 101 and
   100 ohm at tt, 126 and 118 ohm at ss and 78 and 102 ohm at ff (scratch deck, each corner at its
   own temperature). In the benches the mean is:

   ======  ==========  ==========
   Corner  -40 C       85 C
   ======  ==========  ==========
   tt      92 ohm      110 ohm
   ss      122 ohm     142 ohm
   ff      74 ohm      90 ohm
   ======  ==========  ==========

   The corners then read 0.784 to 1.205 MHz narrow and 2.989 to 4.737 MHz wide (ac bench, tt, ss
   and ff, 2026-12-20, schematic), and noise_wide reads 118.1, 121.5 and 112.4 uV at tt, ss and ff
   (noise bench, same date, schematic). The noise bench read its total from the plot named noise2,
   which is the spectral density once the bench runs a second operating point, so it now reads the
   current plot, the integrated noise.

Reference pin before vdd
   The bench reference was an ideal 10 uA with a 10 Mohm shunt. With vdd off the iref pin is high
   impedance (1 nA at 0.1 V, 7 nA at 0.6 V and 92 nA at 1.2 V, scratch deck of the bias block with
   vdd at 0, ff, 85 C), so in the startup bench the reference drove it to 6.61 V at tt and 3.02 V
   at ff before vdd was up (startup bench with the ideal reference, wide range, 2026-12-20,
   schematic), far beyond what the thin oxide takes. The bench reference now gives 10 uA x
   tanh((supply - v(iref)) / 50 mV) from the bench supply and keeps the shunt, so it is unchanged at
   the operating point and never lifts the pin above the supply. The startup bench prints the peak
   of the pin against vdd: it stays at or below vdd and reaches 0.629 V (startup bench, tt,
   2026-12-20, schematic). The bias now starts with the supply instead of from a charged pin, and the
   start-up figure at tt in the wide range went from 0.803 to 1.053 us. The tone bench keeps the
   ideal reference, whose supply is up from its operating point.

Sleep current read on the release edge
   The idle bench read the sleep current over the 200 ns that end where pd crosses vdd/2 at the
   release, so the first half of pd's 1 ns fall was inside the window, and the internal power-down
   inverters had started to switch. That edge added about 0.6 uA to the vdd current (0.77 to 0.85 uA
   against 0.15 to 0.23 uA, idle bench, tt, wide, 85 C, 2026-12-20, schematic). The window now ends
   1 ns before the crossing. Every pin is driven from the bench supply, so the figure holds the range,
   pd, bs and bsb currents as well as vdd, and the bench prints each pin's share. About 0.09 uA of it
   at tt, 85 C is the wake-clamp delay capacitor still charging from pd 0.8 us into the power-down.

Tone bench operating point at ss
   At ss, -40 C the tone bench on the extracted core failed gmin and source stepping in both ranges
   and started from ngspice's transient fallback, although case d of the design review had cleared
   the other benches. The first bit of the pattern is held at DC, so the operating point is a
   saturated one (outp 0.03 V, outn 1.076 V). KLU, which the bench had asked for, did not find it,
   while the default solver finds the same point by gmin stepping, and with it every op-only copy of
   the deck converges at tt, ss and ff, -40, 27 and 85 C, in both ranges, on both cores. The 26
   metal-only nets of the extraction were ruled out by holding them with 1 Gohm. The bench now runs
   without KLU, and its post script fails a run whose log shows the transient fallback. The figures
   at tt, narrow did not move (amplitude within 1e-6 dB, power within 6e-5 %, largest harmonic within
   0.001 dB) and ss reads the same figures as from the fallback (tone benches, extracted core,
   2026-12-20). A whole tone run costs about the same with either solver.

   The first CI run with the drawn sense switches (commit 42237ea) showed the same fallback in the
   idle bench at ss, -40 C in the wide range, again with KLU, and in the model's network deck of the
   agreement bench at ss, where the DC sweep's tight tolerances (reltol 1e-5, vntol 1e-9) met the
   extraction's metal-only nets, which have no DC path. The idle bench now runs without KLU and reads
   the same figures at that point (wake 202.9 to 252.9 ns, sleep 0.201 to 0.211 uA). The network deck
   puts 1e12 ohm from every node, which moves the swept input by under 0.01 uV, and converges by
   gmin stepping. The idle and tone post scripts and the model's decks now fail a run that started
   from the fallback.

Power-down
----------

Capacitor switch gates leaking into the outputs
   The first idle runs read 2.35 uA asleep at ff, 85 C in the narrow range with the receiver holding
   both outputs at 0.05 V (idle bench, schematic). A scratch run with a supply source for each block
   put 1.01 uA in the network. The narrow-range capacitor switches kept their gates at vdd in sleep,
   and with their channels near vss the gate current of their 280 um2 of thin oxide came from vdd.
   Their gate is now NOR(range, pd), so they open in power-down. The network then draws 0.031 uA in
   the same scratch run. C1b and C2b keep their active charge while open, which is close to what they
   need at wake.

Range switch gates leaking into the range pin
   Once the idle bench drove every pin from the bench supply, the wide range read 0.96, 0.42 and
   1.49 uA asleep for the three receiver cases at ff, 85 C (idle bench, ff, 2026-12-20, schematic),
   and 0.41, 0.00 and 0.85 uA of it came from the range pin. S1, S2 and S3 kept their gates at range
   in power-down, so with the receiver holding their channels low, their 240 um2 of thin oxide drew
   gate current from that pin. Their gate is now ``wide`` = NOR(NOT range, pd), as the capacitor
   switches have NOR(range, pd). The same run then reads 0.60, 0.47 and 0.70 uA, of which 0.0007 uA
   comes from the range pin. The wake figures did not move (302.9, 202.9 and 302.9 ns at ff, 85 C,
   and 252.9, 252.9 and 352.9 ns at tt, 85 C, wide range). The narrow range at ff, 85 C reads 0.58,
   0.44 and 0.69 uA with every pin counted (idle bench, same date, schematic).

Capacitor plate ties leaking into the outputs
   The first run of the leakage bench (Recorded runs, Receiver leakage) read 5.67 uA flowing into
   each output in the wide range at ff, 85 C, and 308 nA at tt, 27 C, with the receiver holding both
   outputs at 0.6 V (extracted core, 2026-12-20). The narrow range read -121 nA and -0.85 nA. The
   operating point of the same bench with the schematic core (5.71 uA at ff) put 5.79 uA through R2
   into each X node and 1.31 uA through R3 into each op-amp input. From there it left through T1
   and T2, whose gates are low in power-down but whose 1 um channels leak at Vgs = 0, into the free
   plates of C1b and C2b. In the wide range the ties J1 and J2 held those plates at vss from the
   range pin, awake or asleep, which closed the path. The ties now take their gate from ``wide``,
   so they open in power-down with the range switches and the plates float as they do in the
   narrow range. The same run then reads -121.6 nA at ff and -0.87 nA at tt in the wide range,
   within 1 nA of the narrow range, and the receiver sees the same capacitance in both ranges. The
   idle bench (extracted core, 2026-12-20) reads the same wake figures before and after in the wide
   range at ss, -40 and 85 C (252.9, 252.9, 202.9 ns and 302.9, 252.9, 252.9 ns) and at ff, 85 C
   (202.8, 152.8, 202.8 ns), and the startup bench at tt reads 0.753 us in the wide range both
   times. The sleep current fell by 0.003 to 0.031 uA, to 0.639 uA at worst at ff, 85 C. The narrow
   range does not change, since its ties were already off.

CMFB sense across the receiver's inputs
   The CMFB sense resistors (2 x 50 kohm) stayed across outp and outn in power-down, so the receiver
   saw about 100 kohm between its ADC inputs while BOUTS slept (89 kohm at ff and 99 kohm at tt in
   the leakage bench's split case, extracted core as built then). Each sense resistor now reaches
   the sense node through a PMOS switch whose gate is pd. The sense node sits near vcm, where an
   sg13_lv NMOS barely conducts at ss, -40 C (17 kohm for 4/1 um, 24 kohm for 4/0.5 um at 0.65 V
   with 1.08 V on its gate), while a PMOS of 4/0.25 um gives 5.9 kohm (scratch DC run, 2026-12-20).
   The switches are 12/0.25 um in two fingers, about 2 kohm at ss, -40 C by the same run scaled to
   their width, which is 4 % of the sense resistor. The parallel capacitors still pass fast output
   steps, and the switches sit where both their ends are at the common mode, so they carry only the
   sense current. The common-mode margin moved by 0.13 degrees (60.00 to 59.87 degrees at ff, wide,
   -40 C, loop bench, schematic), and the idle bench on the schematic core read 302.9 ns (wide) and
   1002.9 ns (narrow) at worst, as before. Asleep the receiver now sees 18 Mohm between the outputs
   at ff, 85 C and 0.77 Gohm at tt (Recorded runs, Receiver leakage).

Wake after the receiver held the outputs
   With the receiver holding the outputs during sleep, the charge left on C1 and C2 rings out
   through the loop after pd falls. Each attempt below was run with the idle bench (schematic) at
   tt, 85 C, and the figure is the worst of the three receiver cases, narrow and wide:

   1. C1 shorted for 40 ns after pd falls: 1153 ns and 353 ns.
   2. C1 and both C2 shorted for 40 ns: 953 ns narrow. The core is not biased yet when the pulse
      ends in the narrow range, since its bias line charges in about 130 ns at 10 uA.
   3. C1 and both C2 shorted for 110 ns in both ranges: 753 ns and 403 ns. The longer pulse holds the
      op-amp inputs at the outputs' common mode, and with the receiver's level near vss the input
      pair stays off for the whole pulse.
   4. C1 and both C2 shorted for a time set by the range, 40 ns wide and 90 ns narrow: 703 ns and
      353 ns. This is the cell as built.
   5. C1 and the two outputs shorted instead of C2, 40 and 90 ns: 753 ns and 353 ns, undone.
   6. As 4, with C2 shorted in the narrow range only: 353 ns wide at tt, and at ss 453 ns as with 4,
      undone.

   At ss the wide range reads 453 ns with the common mode left near vss (idle bench, ss, -40 and
   85 C, schematic), against the 400 ns limit. The time goes into lifting the outputs from near vss
   with the input pair off, which the bleeds of the first stage do alone.

   A scratch copy of the idle bench with only that power-down (wide, ss, -40 C, schematic, run on
   2026-12-20) reads the same 453 ns and shows where it goes. The output PMOS gates are parked at vdd
   in power-down and carry about 6 pF each with the Miller capacitor. With the inputs near vss, the
   16 uA bleed alone pulls each gate down, which takes 130 ns before the output PMOS conducts. The
   outputs then overshoot vcm by 80 mV and creep back. The attempts below give the wake time of that
   scratch run, differential and common mode, unless they say otherwise:

   7. A wake boost in the CMFB: half the reference-side current, less a fixed current from ibias,
      into an NMOS diode mirrored tenfold onto both first-stage nodes (six devices and a new net in
      the core). With the fixed current at 0.9 x ibias the boost never turned on (453 ns). At
      0.7 x ibias it read 253 ns and 353 ns. The gates fell within 20 ns, but the boost ended only
      after the outputs had passed vcm, and they overshot to 0.88 V. Undone.
   8. A catch pair on the input pair's tail, gates on ibias, drains on the first-stage nodes: 103 ns
      and 403 ns. It carries 29 uA a side while the inputs sit below ibias, and the output PMOS
      conducted after 60 ns. The outputs overshot to 0.76 V and came back with a time constant near
      60 ns.
   9. As 8, with the load-average capacitors raised from 0.3 to 1 pF: 103 ns and 403 ns. Undone.
   10. As 8, with the CMFB sense resistors cut from 200 to 50 kohm: 103 ns and 203 ns. This is the
       cell as built. The sense node (100 kohm against 1.3 pF of capacitors and gate) followed an
       output step by only 60 % at once and the rest with a 130 ns time constant, so the CMFB
       under-read the overshoot and let it decay slowly. At 25 kohm the same node settles within
       35 ns.
   11. As 10, with the catch pair halved to 20u: 103 ns and 203 ns as well. The cell keeps 40u,
       which gives 29 uA a side against 24 uA where the tail is deepest in triode.
   12. As 10, with 100 kohm sense resistors: 103 ns and 253 ns. Not taken, but see the linearity
       cost of the sense load below.

   With 10, the idle bench (schematic, 2026-12-20) reads the following worst of the three receiver
   cases. In every run the differential settling of the network now sets the figure.

   .. list-table::
      :header-rows: 1

      * - Range
        - tt, -40 / 85 C
        - ss, -40 / 85 C
        - ff, -40 / 85 C
      * - Wide
        - 253 / 253 ns
        - 303 / 303 ns
        - 303 / 303 ns
      * - Narrow
        - 753 / 653 ns
        - 1003 / 703 ns
        - 653 / 603 ns

   On the extracted core the same bench reads at most 302.9 ns in the wide range (ss, 85 C) and
   952.9 ns in the narrow range (ss, -40 C), over every corner, both temperatures and the three
   receiver cases (idle bench, all twelve points, 2026-12-20).

   The other rows with the same core (schematic, 2026-12-20):

   - loop bench at tt, ss and ff: phase margin at least 82.3 degrees (ff, narrow, -40 C) and
     common-mode margin at least 63.2 degrees (ff, wide, -40 C, 66.5 degrees before);
   - noise bench: noise_wide 121.6 uV at ss, 85 C, as before;
   - ac bench: -3 dB corners 0.78 to 1.20 MHz narrow and 2.98 to 4.73 MHz wide;
   - idle bench: at most 1.32 uA asleep (ff, 85 C, narrow);
   - startup bench: every corner and range settles at 1.053 us;
   - tone bench at tt: 0.528 mW and 1.575 mW, harmonics at -76.6 dBc narrow and -64.6 dBc wide.

   The sense resistors load the outputs, and that costs linearity in the narrow range. The tone
   bench at tt, narrow (schematic, 2026-12-20) reads hd3 at -78.2 dBc with the core before the
   change and with the catch pair alone, -77.7 dBc with 100 kohm sense resistors and -76.6 dBc with
   50 kohm. The amplitude error moves from -0.057 to -0.059 and -0.064 dB. The narrow tone stays
   16 dB inside the function row, but 100 kohm (attempt 12) is the fallback should the SFDR model
   need that 1 dB back. With it the idle bench reads the same wide-range figures as in the table
   above (253, 303 and 303 ns at tt, ss and ff, both temperatures) and the loop bench at least
   65.0 degrees common-mode margin (ss and ff, schematic, 2026-12-20). Its narrow-range idle runs
   have not been made.

Bias
----

vcm off by 4 % at the corners
   The startup and idle benches gave no figure at ss, because the output common mode ended 45 to
   53 mV below the intended vcm. vcm itself was -4.3 % at ss, -40 C and +4.1 % at ff, 85 C (scratch
   deck of the bias block loaded as in the circuit). The 1:2 NMOS mirror caused most of it: its
   output and reference drains sat 0.1 to 0.3 V apart, and its self-cascode lower devices were in
   triode at 80 to 130 mV. The reference is now a low-voltage cascode with 50 mV across a 5 kohm
   rppd, the copy sinks at matched drains, the cascode bias of the PMOS mirrors has its own branch,
   and two dummies on pdb hand back the charge that the mirror copies draw at wake. The vcm resistor
   is 1.1 % longer to make up what the bench's 10 Mohm reference shunt takes at the new iref pin
   voltage (0.55 to 0.69 V), so vcm depends on that source impedance. vcm now lies within -0.72 % to
   +0.68 % of the intended value, ibias within 0.71 %, and both wake within 43 ns (scratch deck, tt,
   ss and ff at -40 and 85 C). More than twenty attempts led there.

Layout
------

Every block is drawn by a Magic script of its own (layout/BLOCK.tcl) that places the kit's device
generators from one size table and draws its own wires. The scripts share their shapes, cell
generation and pin reading (layout/draw.tcl), and each has its own floorplan and wiring with the
matching that the block needs. ``make layout`` builds the four GDS files, and ``make layout-plot``
redraws the pictures below: the four blocks side by side (core, driver, network and bias, from the
left), and the core alone.

.. image:: bouts_layout.png
   :width: 100%

The sizes below are signoff's (lvs of each block's configuration) and the wiring capacitance is the
sum of every capacitor in Magic's extraction of the block (``make extracted``, commit b5af6ef,
2026-12-21). The pex figure of each configuration reads a little more, since it sums the merged
netlist, where each coupling under 1 fF stands on both of its nets (Extraction, below).

============  ===============  ===========  ====================  ==============
Block         Size (um)        Area (um2)   Wiring, Magic (fF)    pex (fF)
============  ===============  ===========  ====================  ==============
bouts_ota     238.0 x 177.8    42,313       3,545                 3,589
bouts_driver  65.4 x 33.5      2,192        343                   345
bouts_mfb     211.5 x 283.2    59,890       2,151                 2,231
bouts_bias    60.8 x 130.0     7,907        656                   710
All four                       112,302      6,695
============  ===============  ===========  ====================  ==============

The blocks are not yet placed and wired at the top level, so BOUTS has no drawn outline of its own.
The four blocks add up to 0.112 mm2, more than half of it the network's capacitors.

Core
~~~~

.. image:: bouts_ota_layout.png
   :width: 100%

Floorplan
   The core has six rows, from the bottom up:

   * bias diode, bias clamp, bleeds, output sinks with their footers, and the op-amp's power-down
     NMOS
   * input pair, tail and the catch pair that shares the tail
   * CMFB pair and tail, and the CMFB's power-down NMOS
   * output PMOS, shared output header, first-stage loads and trims
   * CMFB diodes and the PMOS of the power-down logic
   * nulling resistors beside the Miller capacitors, load-averaging resistors and capacitors, CMFB
     sense resistors with their power-down switches, and the sense capacitors

   The p half of the circuit lies left of the centre line and the n half is its mirror image. A
   device that serves both halves (tail, bias diode, output header and their footers) is split into
   two mirrored halves of its fingers. A device with no partner (power-down logic, bias clamp)
   leaves its mirror place empty. Each half of the input pair is one diffusion of ten 10 um
   fingers on the common tail: a dummy finger at each end and pairs of fingers sharing a drain, in
   the order A B B A on the left and B A A B on the right (A is Minp, B is Minn), so the mirror maps
   every Minp finger onto a Minn finger. Both devices have their centroid on the centre line. The
   CMFB pair is drawn in the order A B (A is Msense, B is Mref), so its two Mref finger pairs lie
   next to the centre line. The two sense switches (12/0.25 um, two fingers) sit beside their
   resistors, each in its own n-well tied to vdd.

Wiring
   Every transistor and resistor has its own guard ring, tied to vss or, for an n-well, to vdd.
   Each source and drain strip, each gate rail (each gate in the pairs) and each ring drops on
   Metal4 to its net's Metal3 track in the channel under its row. The nets with the most drops lie
   nearest the row. Every p net's track is the mirror image of its n partner's, and where a pair
   has pins in both halves its two tracks cross over in the centre gutter. Each such group of four
   tracks lies between tracks of shared nets or at the edge of a channel, so that a crossing sees
   only its own pair. Shared nets run across both halves, and a device with no partner leaves stubs
   of its drops in its mirror place, so the tracks below it cross the same metal on both sides.
   Nets found in more than one channel are joined by Metal4 trunks: shared nets in a gutter on the
   centre line, the p and n nets in gutters at the two outer edges. The ports are labelled on their
   tracks. range reaches no device of the core and is labelled on a lone stub. Every inner net
   carries a label with its name in the flattened schematic (xopamp_tailfoot, for example), so that
   a bench can still probe it when a planted fault keeps the layout from matching.

   ====================  ============  ======================================================
   Figure                Value         Run
   ====================  ============  ======================================================
   Area                  42,313 um2    lvs of the core configuration, CI run of 2026-12-20
   Wiring capacitance    3,545 fF      pex of the core configuration, CI run of 2026-12-20
   ====================  ============  ======================================================

   Most of the wiring capacitance is between each output and outsupply, along the alternating
   source and drain strips of the 120-finger output PMOS. The mirrored wiring and the sense switches
   took the area from 40,980 to 42,313 um2 and the wiring capacitance from 3,432 to 3,545 fF.

Matched nets of the core
   The first layout mirrored the devices but not every track, and its extraction read inp at
   40.5 fF against inn at 38.4 fF and inp to gaten at 4.67 fF against inn to gatep at 0.045 fF.
   ``make matched_caps`` (layout/matched_caps.py) prints each matched pair's capacitance from
   Magic's extraction of the core and the couplings across the halves. Before and after the
   mirrored wiring (2026-12-20), in fF, the difference against the mean of each pair:

   =================================  ======  ======  ========  ======  ======  =======
   Pair                               Before                    After
   ---------------------------------  ------------------------  -----------------------
   p / n                              p       n       diff      p       n       diff
   =================================  ======  ======  ========  ======  ======  =======
   inp / inn                          40.544  38.409  +5.41 %   37.813  37.891  -0.21 %
   gatep / gaten                      332.21  321.93  +3.14 %   323.91  323.96  -0.02 %
   outp / outn                        784.21  780.74  +0.44 %   786.88  786.87  0.00 %
   millerp / millern                  10.843  10.839  +0.03 %   12.270  12.267  +0.03 %
   sensp / sensn                      9.333   9.333   0.00 %    9.492   9.492   0.00 %
   sensrp / sensrn                                              11.987  11.988  -0.01 %
   inp-gatep / inn-gaten              9.015   8.319   +8.03 %   9.192   9.192   0.00 %
   inp-gaten / inn-gatep              4.670   0.045   +196 %    0.213   0.208   +2.02 %
   gatep-outp / gaten-outn            55.162  55.301  -0.25 %   54.251  54.251  0.00 %
   gatep-millerp / gaten-millern      2.138   2.138   0.00 %    2.164   2.164   0.00 %
   outp-sensp / outn-sensn            1.279   1.279   0.00 %    0.231   0.231   0.00 %
   =================================  ======  ======  ========  ======  ======  =======

   Every matched total now lies within 0.21 % of its partner. The one coupling left 2 % apart,
   inp to gaten against inn to gatep (5 aF), comes from the input pair's crossover, where one net of
   the pair has a longer via column on the side nearer the gate tracks. Swapping the order of the
   two crossing tracks only flipped its sign. outp to gaten and outn to gatep are zero before and
   after. Three attempts met on the way:

   - The first mirrored tracks read inp to gaten at 1.72 fF against 1.96 fF and inp to vss at
     16.41 against 16.12 fF, since each crossing saw the tracks beyond its own pair through the gap
     at the centre line while two groups of four were stacked side by side. The groups now sit
     between tracks of shared nets.
   - pd, sleep and ibias ran only to the power-down devices, which sit on the left, and gatep saw
     5.86 fF to sleep against 0.03 fF on gaten. Shared tracks now run across both halves, and the
     stubs of the devices without a partner took the last 0.57 fF off outp.
   - The Miller-swap fault's copy of the layout stopped in Magic, since its swapped outputs cross in
     the top row and no shared track lay beyond them. A crossing now takes the nearest free place
     between shared tracks or at an edge, and the fault's copy passes DRC and LVS (phase margin 9.2
     to 9.5 degrees at tt, narrow, loop bench).

Phase margin after extraction
   The loop bench on the drawn core with the other blocks as schematics, in degrees, from the CI run
   of 2026-12-20 on commit 307ef36 in a clean clone: Magic's extraction in the core configuration,
   and the merged extraction in the main configuration. The figures on four extractions are in the
   README and under Schematics against extractions. The common-mode loop of the wide range at ff is the closest to its limit. The core
   configuration prints its common-mode margin without a row. Before the sense switches and the
   mirrored wiring the same runs read 78.0 and 59.0 degrees at worst on the merged extraction.

   ======  ======  =====  ===========  ===========  ==============  ==============
   Corner  Range   Temp   PM, Magic    PM, merged   CM PM, Magic    CM PM, merged
   ======  ======  =====  ===========  ===========  ==============  ==============
   tt      narrow  -40 C  81.4         80.8         61.6            62.5
   tt      narrow  85 C   82.2         81.0         61.6            62.1
   tt      wide    -40 C  90.4         90.6         61.2            62.3
   tt      wide    85 C   90.7         90.4         61.1            62.0
   ss      narrow  -40 C  83.5         83.5         64.0            65.0
   ss      narrow  85 C   83.6         82.9         63.7            64.4
   ss      wide    -40 C  92.4         92.8         64.5            66.0
   ss      wide    85 C   92.7         93.0         64.2            65.4
   ff      narrow  -40 C  79.1         77.9         59.4            60.0
   ff      narrow  85 C   80.9         79.2         59.6            59.8
   ff      wide    -40 C  88.3         88.0         58.2            59.0
   ff      wide    85 C   88.5         87.6         58.2            58.8
   ======  ======  =====  ===========  ===========  ==============  ==============

CPU time of the core
   In the CI run of the core configuration (2026-12-20, clean clone, eight cores), DRC took 22 s,
   LVS 10 s, extraction 10 s, the twelve loop runs 76 s of wall time (4.5 minutes of run-folder
   time) and the planted pair fault 17 s. A loop run on Magic's extraction takes about 20 s, against
   3 s on the schematic.

Extraction simulated in the main configuration
   Magic extracts every finger as a device of its own, so the core's 51 devices became 430
   transistors in the netlist that the main configuration simulates. A startup run at ss in the
   wide range then took about 340 CPU-seconds against 79 s on the schematic (startup bench,
   2026-12-20), and the tone runs would have put the sign-off far over its CPU budget.
   ``make extracted`` now takes Magic's extraction from ``signoff extract`` and merges the fingers
   that share model, gate, bulk, channel nodes, width and length into one device with ``ng`` set to
   their count, the junction areas and perimeters added up on each node and every wiring capacitor
   kept (layout/merge_fingers.py). The main configuration names that netlist as the core's
   extraction, and signoff checks that it matches the schematic and holds Magic's capacitance. The
   same startup run then took about 100 CPU-seconds. Since the other three blocks were drawn, every
   configuration simulates the merged netlists (Extraction, below), the core's own included. The loop bench reads within a degree of Magic's netlist (ss, wide, 2026-12-20):

   ======  ==============  ==============  ==============  ==============
   Temp    PM, Magic       PM, merged      CM PM, Magic    CM PM, merged
   ======  ==============  ==============  ==============  ==============
   -40 C   92.57           92.97           68.45           69.37
   85 C    92.76           93.12           69.04           69.66
   ======  ==============  ==============  ==============  ==============

   The merged netlist gives each device its fingers as the model's own multi-finger device, as the
   schematic does, while Magic's netlist gives each finger the edge effects of a lone device.

Catch pair and sense resistors
   The wake repair of the core added the catch pair (four 10 um fingers a side) and shortened the
   CMFB sense resistors from 385 to 96 um. The catch pair sits in the input pair's row beyond the
   tail, and each sense resistor is now four 24 um segments. The core's area did not change.

Generator Metal2 too close to the gate rails
   DRC found Metal2 spaced 0.15 um (M2.b, 308 places) where the generator's source and drain strips
   end under its gate contact rails, and 0.18 um at the corners of the gate contacts of the
   0.5 um wide inverter devices. The source and drain vias are now drawn shorter, so their Metal2
   ends further in. The 0.5 um devices get no generator via on their gate contacts, and the script
   puts its own via there.

Via enclosure
   The script's first vias were 0.2 um squares with 5 nm of metal around their cuts, which failed
   the endcap rules (M2.c1 to V3.c1, about 2,700 places) and the Metal1 enclosure of Via1 (V1.c).
   Every via now has 0.05 um of metal or more on two opposite sides, and Via1 pads are 0.22 um.

EXTBlock of the resistors
   Magic writes rppd without EXTBlock. The first copy took the resistors' pSD, which merged with
   their guard rings and put 1,076 ring contacts under EXTBlock (Rppd.c). EXTBlock is now the
   resistor poly grown by 0.18 um, with gaps narrower than 0.31 um filled (EXTB.b).

Dummy fingers of the pairs
   LVS kept the dummy fingers at the ends of the pair diffusions as devices while their gates were
   on vss and their sources and drains on the tail, and the tail nets did not match. The dummies
   now have every terminal on the tail, so they are off and LVS drops them.

pd shorted to vss
   LVS found pd on the substrate net. A Metal1 extension of the gate contact of the 0.5 um
   inverter devices crossed their guard ring. The gate now leaves its contact through a via and
   Metal2.

Tail current probe
   The loop bench read the tail current from a device probe, which does not reach an extracted
   netlist. The tail and the bias diode have footers in the 2:1 ratio of their design currents, so
   the bench now takes the ratio of the two footer drops as the tail current against its design.
   At ff in the narrow range (schematic, 2026-12-20) the device probe read +9.7 % and +21.8 % at
   -40 and 85 C, and the footer ratio +8.8 % and +20.6 %.

Driver
~~~~~~

Floorplan
   Two rows, NMOS below and PMOS above, each with a Metal3 channel under it. The power-down inverter
   sits on the centre line, Mpdn in the NMOS row and Mpdp in the PMOS row. The p side lies left of
   the line, from the centre outwards the enable NMOS (4 x 4 um), gate NMOS (2 x 3 um), output NMOS
   (3 x 3.2 um) and footer (5 x 3.8 um) below, and the rest-state PMOS, gate PMOS (2 x 7 um), output
   PMOS (6 x 5 um) and header (12 x 5 um) above. The n side is its mirror image, every device
   unrotated with its gates vertical and with its own guard ring. A place on the p side is as wide
   as the wider device of its pair, so both copies stay mirrored about the line.

Wiring
   Each p net shares a track height with its n partner, one in each half, and a shared net (vdd,
   vss, pd, pdb) runs across both halves. Nets in both rows are joined by Metal4 trunks beyond the
   rows: bs, cp and dp at the left edge with their partners mirrored at the right, and one trunk of
   pd and pdb at each edge. Every net is labelled on the outer end of its track, dp at -30.995 um
   and dn at +30.995 um, so the wiring from each output inverter to its port is the mirror image of
   the other's.

Matched nets of the driver
   ``make matched_caps`` prints the driver's pairs from Magic's extraction as well (layout/matched_caps.py
   with ``--block bouts_driver``), each total and each coupling against its mirror, 2026-12-21:

   ==========  ========  ========  =======
   Pair        p (fF)    n (fF)    diff
   ==========  ========  ========  =======
   dp / dn     38.488    38.488    0.00 %
   cp / cn     39.021    39.021    0.00 %
   gmp / gmn   17.122    17.124    -0.01 %
   hp / hn     51.279    51.279    0.00 %
   fp / fn     21.145    21.145    0.00 %
   bs / bsb    15.650    15.639    +0.07 %
   ==========  ========  ========  =======

   Every coupling between nets of one side equals its mirror, and every coupling to a shared net
   lies within 0.8 % of its mirror but one: gmp to pd reads 0.085 against 0.090 fF on gmn (5 aF),
   because the pins of the centre inverter are not mirror images of each other.

Footers off the grid
   Six fingers of 19 um total are 3.1667 um each, off the 5 nm grid. The footers are drawn as five
   fingers of 3.8 um, and the schematic now gives them ``ng=5``.

Port labels on vias
   The first labels sat on the drop vias of their tracks, and Magic moved them onto Via3, where LVS
   did not find the ports. Each label now sits beyond the last via at the outer end of its track.

Planted layout fault
   tests/faults/driver_layout_output_finger.patch drops one finger of the p side's output NMOS
   (two of 3.2 um against three), a slip between two halves that should be copies. LVS of the
   driver's configuration finds it (9.6 um in the schematic against 6.4 um in the layout). The fault
   builds the GDS only, since ``signoff extract`` refuses a layout that does not match its
   schematic and a failed build catches nothing. The same slip made in the schematic reads 0.33 % of
   a bit on the asym bench at tt.

Network
~~~~~~~

Floorplan
   Seven rows from the bottom up:

   * the wake clamp's delays and gates, the delay RCs in the middle and the AOI, NOR and clamp
     inverter at the two ends, more than 50 um from the centre line
   * one rppd array of 22 units of 2 x 38.4 um (5 kohm), with a dummy at each end strapped to the
     ring, and the range decode 25 um to each side
   * the range switches S3, S1 and S2 over the units that they bypass, then T1, the C1 plate ties,
     T2, the C2 plate ties, and the clamp's transmission gates at the outer ends
   * Cp and C1a, then C1b, C2a and C2b, a row each

   The p units lie left of the centre line and the n units are their mirror image on the right, so
   the two halves are mirrored rather than interleaved. Interleaving would have taken every
   resistor net across the centre line. Every row above the array is mirrored with p and n swapped,
   so the antiparallel halves of C1 and Cp are mirror images of each other.

Resistor and capacitor units
   Each 10 kohm half of R1 and R2 is two units in series and each half of R3 one unit. The second
   unit's contact heads (35 ohm a pair) nearly replace the 0.3 um of body that one 77.1 um strip
   had, so a half reads 9,994 ohm against 9,998 (tt), and the schematic now writes the halves as the
   drawn units. The kit's MIM generator stops at 30 um a side, so every capacitor is drawn as units
   (C2 3 x 24.98 um, C1a 2 x 27.58 um, C1b 3 x 27.2 um, Cp 18.7 um, the narrow delay 3 x 19.95 um)
   whose total with its perimeter lies within 0.03 % of the schematic's. The 100 kohm delay
   resistors are folded into eight segments and read 1 % high, which moves only the clamp's length.

Wiring
   Metal3 tracks under each row with Metal4 drops and trunks. A p net and its n partner share a
   track slot where they do not overlap. The nets that cross the centre line (xp and xn, r1p and
   r1n, c1p and c1n) lie side by side between vss shield tracks. dp and dn leave the array downwards,
   away from the X nodes and the core's inputs. From Magic's extraction (2026-12-21), xp reads
   188.68 fF against 189.18 fF on xn (-0.27 %), inp 85.561 against inn 85.556 fF and outn 124.27
   against outp 124.29 fF. r1, r3, c1 and c2 pairs lie within 0.11 %.

Crossing nets of the network
   The first wiring read xp against xn at -10.4 %, r1p against r1n at +12 % and dp against dn at
   -11 %, with dp coupling 6.5 fF into xn and dn 8.9 fF. dp now leaves the array downwards and the
   crossing pairs sit between vss shields, which gave the figures above.

Range switches of narrow fingers
   Three 10 um fingers gave S1, S2 and S3 605, 621 and 303 ohm at ss, -40 C (ac bench, drawn
   network), a third more than one 30 um finger, since the model gives narrow fingers a higher
   on-resistance. They are drawn with 15 um fingers (S1 and S2 two, S3 four), and the schematic
   now gives every switch the drawn finger count. The drawn network then reads 535, 547 and 268 ohm
   at ss, -40 C against budgets of 1,000, 1,000 and 500 ohm.

Metal4 area and meeting drops
   A port trunk that met only one track failed M4.d (0.144 um2). Trunks now reach 0.3 um past their
   outer tracks. A rising inp drop from the array met the falling r3p drop of S3p at x = -1.74 um, so
   a rising drop's track now lies below any falling drop of another net at the same place.

Bias
~~~~

Floorplan
   Seven rows from the bottom up, every transistor drawn as lone-finger unit cells of one size with
   its own guard ring:

   ===============  ========  ============================================================
   Row              Unit      Order
   ===============  ========  ============================================================
   Footers          2/0.13    Mpdn Mns Mrs Mns Mnsc Mci, with Mwn1 and Mwn2 beside
   NMOS lower       2/4       D Mnb Mrb Mnb Mnbc D, then Dlow
   NMOS upper       8/1       D Mna Mra Mna Mna Mra Mna D, then Dup
   Resistors                  Rcm, Rcas, Rref, each one cell of series units
   PMOS switches    2/0.13    each under its branch's column, mirrored
   PMOS lower       4/0.35    D Mpc 13 1v 10 13 11 1v 10 1v 13 D
   PMOS cascodes    4/0.35    the same order, mirrored, each above its lower device
   ===============  ========  ============================================================

   D is a dummy with every terminal on its rail, which LVS drops. Mrb sits on the centroid of Mnb,
   and Mra and Mna are common-centroid. In the PMOS rows Mp10 and Mp11 have their centroids at
   column 6.0, Mp13 at 5.67 and Mp1v at 6.33, and the wide range's ibias pair (Mp11 with Mp13) at
   5.75. Three devices of odd unit count have no exact common centroid in one row.

Resistor units
   Each resistor is its drawn units in series in the schematic too: Rref 2 x 19.16 um and Rcas
   7 x 28.41 um at 2 um, Rcm 8 x 28.79 um at 3 um. The kit's model adds 35 ohm of heads a unit at
   2 um and 23 ohm at 3 um, so the units are shortened until each chain has at tt the value of the
   single resistor that it replaces, within 0.03 %. The heads hold their value while the sheet
   resistance moves by 10 %, so at ss and ff the vcm chain moves 0.07 % less than one strip would
   (about 0.5 mV of vcm). A scratch operating point at tt read vcm 599.616 mV and ibias 9.9833 and
   39.914 uA on the new schematic and on the extraction alike, against 599.585 mV on the old.

Via3 spacing
   A vss rise and a vss drop 0.23 um apart each put a Via3 on one track (M4.b, V3.b). The second
   strip now joins the first with a Metal4 patch.

Extraction
~~~~~~~~~~

Merged netlists of the four blocks
   ``make extracted`` takes each block's extraction from ``signoff extract`` through the block's own
   configuration and merges its fingers (layout/merge_fingers.py). Every merged transistor whose
   model, gate, channel nodes, length and total width match exactly one device of the block's
   schematic takes that device's name, so the ac bench still reads the range switches' on-resistance
   by name on the drawn network (all 18 devices of the driver, all 44 of the network and 33 of the
   bias's 36, whose three others are the dummies). Each block's configuration names its merged
   netlist through a variable, and the extraction rule sets that variable empty
   (``signoff extract -D merged=``), since with the netlist named ``signoff extract`` copies it in
   place of Magic's, and in a clean clone it does not exist yet.

Couplings under 1 fF
   The first sign-off on four merged extractions ran the transients two to four times as long as on
   the core alone: an idle run in the narrow range took 573 to 698 s and the first two asym runs 63
   and 69 s (run folders of a ``make check`` on commit c263861, eight runs at a time), against 62 to
   280 s for any idle run and 24 to 33 s for an asym run in the CI run of 307ef36. One asym run at tt, nominal, on each mix of drawn and schematic blocks put it on the
   network: 44 s with the core alone drawn, 43 s with the driver added, 52 s with the bias and 92 s
   with the network or with all four (``signoff sim``, 2026-12-21, with other runs on the machine).
   The deck of the run with the core and the network, run again by ngspice alone, took 81 s as it
   was, 36 s with the network's schematic, 39 s with only the network's capacitors of 1 fF or more
   and 47 s with only its capacitors to vss. Of the network's 632
   capacitors, 452 are couplings under 1 fF between two nets that both carry signal, which together
   hold 79 fF of its 2,151 fF. Each of them put a small charge between a node that moves at a bit
   edge and one that does not, and ngspice cut its step for them at every edge.

   The merge now moves every coupling under 1 fF to ground on both of its nets, adds it to the
   capacitance of each, and keeps every larger coupling as Magic gives it. Each net keeps the
   capacitance that it sees with the other nets quiet, and the matched-net reports still read
   Magic's own netlist. The same deck took 35 s with the network so reduced and 30 s with the core
   reduced as well. The reduction moved
   the figures of the benches that had finished on the full netlists as below (``make check`` on
   commits c263861 and 1c584a8, 2026-12-21):

   ====================  ==============================  ==============================
   Figure                Full merged netlists            Couplings under 1 fF grounded
   ====================  ==============================  ==============================
   phase_margin          77.50 to 92.75 deg              77.48 to 92.73 deg
   cm_phase_margin       59.18 to 66.44 deg              59.21 to 66.53 deg
   corner_narrow         0.77468 to 1.19128 MHz          0.77472 to 1.19135 MHz
   corner_wide           2.93665 to 4.69936 MHz          2.93710 to 4.70017 MHz
   noise_wide            121.246 uV                      121.269 uV
   wake_wide, narrow     302.76 ns, 702.76 ns            302.76 ns, 702.76 ns
   sleep_current         0.6339 uA                       0.6342 uA
   startup               1.053 us                        1.053 us
   edge_asymmetry        0.1164 %                        0.1129 %
   tone, tt, narrow      -0.0562 dB, hd3 -76.04 dBc      -0.0561 dB, hd3 -76.01 dBc
   sfdr, ss, 85 C        72.565 dBc                      72.609 dBc
   sfdr, ff, 85 C        74.499 dBc                      74.509 dBc
   ====================  ==============================  ==============================

   The tone and sfdr lines are single runs of each netlist at the nominal sample (``signoff sim``,
   2026-12-21). The stopband of the model's closed loop moved by up to 0.8 dB at 40 MHz, around
   -78 to -80 dB, which moved no SFDR by more than 0.05 dB. Every wake figure lands on the same ADC
   sample. The asymmetry figure moves within the spread of
   its 30 samples (sigma 0.037 %), whose time points move with the netlist.

Operating point of the loop bench
   On the reduced netlists the loop bench at ss, -40 C in the narrow range met a singular matrix at
   a resistor link of the extracted core, failed gmin and source stepping, and found its operating
   point through ngspice's transient fallback (``make check`` on commit 1c584a8). The circuit is the
   same as before the reduction, which changed only capacitors and so the order of the matrix. 1 Tohm
   from every node to ground (``rshunt``) cleared it there, but the CI run on commit 07860b4 met the
   same fallback in the core's configuration at ss, -40 C in the wide range, after the first Newton
   steps had driven the network's resistors far beyond their model's voltage range. The bench now
   also starts Newton's iterations at 0.6 V on the loop's nets (``.nodeset`` on the core's outputs
   and inputs, the sense ports and vcm). With the start values alone a singular matrix remained at
   the link between the two units of the bias block's reference resistor, which gmin stepping got
   past. With both, every loop run of the main and the core's configuration finds its operating
   point by gmin stepping without a singular matrix, and the phase margins read as from the
   fallback (92.648 and 65.702 degrees at ss, -40 C, wide, in the core's configuration). Each
   shunt carries under 1 pA. The noise bench keeps no such shunt, since each would add its own
   noise.

Encoder
-------

Stable input of the modulator
   The encoder took any amplitude below full scale. A run of the third-order loop (out-of-band gain
   1.65) counts as stable when its quantizer input stays below 8, the tone comes out within 0.1 dB
   of the asked amplitude and the count of ones lies within 2 of half the length. Stable runs peak
   at 4.2 and overloaded ones run away past 1e5. Swept over start states and tone bins (scratch
   sweeps of ``bouts.encoder``, 2026-12-20):

   ======  =================  ============  ===================  ========================================
   Length  Tone bins          Start states  Amplitudes           First overload
   ======  =================  ============  ===================  ========================================
   2^11    2, 3, 5, 47        128           0.55 to 0.75         0.66 (bin 5), 0.665 (bin 2), 0.67 (bin 3)
   2^16    2, 103, 1637       16            0.55 to 0.75         0.66 (bin 2), 0.67 (bin 103)
   2^16    2, 3, 5, 103       64            0.60 to 0.66         0.65 (bins 2 and 3), 0.66 (5 and 103)
   ======  =================  ============  ===================  ========================================

   Low tone bins overload first. The encoder now refuses amplitudes above 0.55 of full scale, 1.4 dB
   below the first overload, and at 0.55 every one of 1,024 start states at 2^11 and 128 at 2^16
   stays below a quantizer input of 2.0. The product's 0.5 V / vdd (0.379 to 0.463) keeps 1.5 dB to
   the bound. Another out-of-band gain can overload below 0.55 (2.0 does at 0.4), so every encoding
   also checks its quantizer input. A tone above the corner of a named range is refused, encoder and
   loader share the 2^11 minimum length, and a missing output folder or a path that is a folder gives
   a one-line message from the library and from ``python3 -m bouts.build``.

Linearity model
---------------

The SFDR row is judged on the model (``bouts/model.py``), since the 2^16-bit pattern lasts 410 us.
Every run of the model bench (``benches/model_bench.py``) first simulates the blocks at its corner
and mismatch sample, then plays the long pattern of its supply through the model. The blocks are
those of the sign-off netlist (extracted core), in three short decks under ``benches/lib``:

* ``model_driver.spice``: the driver loaded by the network, whose core-side nodes are held at their
  operating levels. A DC run of bs low and high gives each side's levels under that load and the
  output resistance, and a 200 ns run of 1001 cycles gives the area delay of every edge of each
  side, read over the last four of eight cycles.
* ``model_blocks.spice``: network, core, bias and ADC load in the loop bench's surroundings
  (``core_surroundings.spice``), driven through the driver's output resistance, with the driver
  floating in power-down. Two AC runs from 10 Hz to 10 GHz give the closed loop from the drive
  dp - dn and from a source in series with the op-amp's input, which the surroundings hold at zero
  otherwise. A DC sweep from -0.64 to +0.64 V (reltol 1e-5) gives the input that the loaded op-amp
  needs for each output, and .noise the output noise density up to 160 MHz. All of them run on one
  netlist, so they see the same mismatch draw.
* ``model_slew.spice``: a second core and bias in an inverting stage of gain one, stepped by 1 V,
  give the slew rate as the steepest output rate over 5 ns.

The model then reads like its block equations:

* The driver is an NRZ difference of the two sides' levels, and every edge adds its swing times its
  area delay.
* The filter is the transistors' closed loop, vo(s) = H_drive(s) u(s) + H_error(s) e(s), with both
  responses fitted by one rational function with shared poles (``bouts/rational.py``, vector
  fitting). Its periodic steady state is solved exactly mode by mode for the held drive and the
  edge impulses. The fit takes the lowest of 12 to 20 poles that holds it within 1e-3 of both runs,
  relative down to a millionth of each response's peak, and the bench prints its worst error from
  10 kHz to 80 MHz (``stopband_error_db``).
* e is the op-amp's own error: what the loaded op-amp needs beyond vo/A0 at each output (a
  ninth-order fit of the DC sweep), and the slew limit, which clips the output's rate over each step
  and puts the rate that it takes away back as an input error through the gain-bandwidth. e is
  found by iteration on the periodic solution.
* Noise is a Gaussian sequence seeded by the sample (seed 0 in a nominal run) and shaped to the
  .noise density, added to the mid-bit samples.
* The ADC takes every eighth mid-bit sample at each of the eight phases, and the SFDR is read over
  0 to 10 MHz with no window at the worst phase.

The bench also plays the pattern alone, with an ideal drive, a linear op-amp and no noise, through
the closed loop and through the ideal Butterworth of the loop's own -3 dB corner, and prints the
difference as ``stopband_loss_db``. Rows of the project's own hold the fit within 1 dB
(``stopband_error``) and the loss within 0.5 dB (``stopband_loss``) at every corner, temperature
end and sample.

Model terms in the narrow range, sample 1 (model bench in the CI run of 2026-12-20, extracted core):

======  =====  ======  ==================  ===  ==============  ========  =======  ======================
Corner  Temp   Driver  Rise/fall p, n      A0   Unity gain      Slew      Corner   Closed loop at 20, 40,
               Ron     (ps)                                               (MHz)    80 MHz (dB)
======  =====  ======  ==================  ===  ==============  ========  =======  ======================
tt      -40 C  92 ohm  155.6/157.1,        308  52.0 MHz,       15.6      0.977    -56.3, -70.4, -84.9
                       156.4/157.5              -151 deg        V/us
tt      85 C   110     155.5/158.2,        186  34.9 MHz,       14.9      0.947    -55.8, -69.4, -84.6
                       156.4/158.5              -151 deg
ss      -40 C  122     191.0/192.8,        298  45.0 MHz,       14.6      0.807    -60.6, -74.6, -87.9
                       191.5/194.0              -147 deg
ss      85 C   142     187.7/191.1,        183  30.7 MHz,       13.8      0.782    -59.9, -73.2, -87.2
                       188.5/192.0              -147 deg
ff      -40 C  74      135.9/137.7,        307  56.8 MHz,       16.9      1.203    -51.7, -65.3, -80.2
                       136.7/137.7              -154 deg
ff      85 C   90      137.6/140.7,        179  38.5 MHz,       16.3      1.166    -51.3, -64.6, -80.5
                       138.5/140.6              -153 deg
======  =====  ======  ==================  ===  ==============  ========  =======  ======================

The corner is the closed loop's own -3 dB point on the fit, and the closed loop lies 1.9 to 8.3 dB
below the ideal Butterworth of that corner at 20 to 80 MHz, least at 20 MHz at ff, 85 C (-51.3
against -49.4 dB). Every fit of the 60 runs took 12 poles and lies within 1e-3 of both AC runs
(9.6e-4 at worst, relative down to a millionth of each response's peak). At tt, -40 C the op-amp's
input beyond vo/A0 moves by about -54 and +51 uV between zero and -0.5 and +0.5 V of output in
sample 1, mostly cubic from the output stage, about an offset of -0.50 mV from the sample's
mismatch.

SFDR (CI run of 2026-12-20, ten samples at each corner and temperature end):

======  =====  ============  ============  ============  =============  ===============  =============
Corner  Temp   SFDR (dBc)    Loop alone    Butterworth   Stopband loss  hd2 (dBc)        hd3 (dBc)
======  =====  ============  ============  ============  =============  ===============  =============
tt      -40 C  77.0 to 77.9  77.5 to 77.5  75.5 to 75.5  -2.0 to -2.0   -107.6 to -81.2  -81.8 to -80.0
tt      85 C   74.9 to 77.1  77.3 to 77.6  76.0 to 76.1  -1.6 to -1.3   -117.8 to -83.2  -77.8 to -76.6
ss      -40 C  77.5 to 78.8  82.6 to 82.7  78.9 to 78.9  -3.8 to -3.6   -101.0 to -78.6  -79.9 to -78.5
ss      85 C   71.4 to 73.3  82.4 to 82.5  79.4 to 79.5  -3.1 to -2.9   -122.0 to -80.6  -74.1 to -71.4
ff      -40 C  73.2 to 73.6  73.4 to 73.5  70.5 to 70.6  -2.9 to -2.8   -104.7 to -83.3  -82.6 to -79.5
ff      85 C   73.0 to 73.6  73.2 to 73.4  71.1 to 71.1  -2.3 to -2.0   -107.6 to -85.0  -77.8 to -75.9
======  =====  ============  ============  ============  =============  ===============  =============

Loop alone and Butterworth are the pattern alone through the closed loop and through the ideal
filter of the same corner, with an ideal drive, a linear op-amp and no noise, and the stopband loss
is the second less the first. hd2 and hd3 are those of the model's continuous output. The worst
figure, 71.37 dBc at ss, 85 C (sample 7, phase 3), is the op-amp's hd3 of -71.4 dBc there, which
sets every ss, 85 C sample. At ff the pattern and the filter set it: the pattern alone through
the same closed loop reads 73.2 to 73.5 dBc, and the op-amp's terms and the noise move the figure
by at most 0.4 dB. tt and ss, -40 C lie 1 to 5 dB above the stretch row's 74 dBc. The largest hd2,
-78.6 dBc (ss, -40 C, sample 10), comes with that sample's lone-pulse asymmetry of -0.064 % of a
bit, the largest of the runs, which lie between -0.064 and +0.050 %.

Closed loop from the AC runs
   The first model took the op-amp as A0 / ((1 + s/wa)(1 + s/w2)), with wa put at the gain at
   250 kHz and w2 at the phase where abs(A) crosses one, around the network's own equations. It
   missed the magnitude at the crossover (0.32 against 1.01 at 39 MHz, tt) and left out the
   op-amp's output impedance and the network's feedthrough, so its filter fell to -71 dB at 40 MHz
   where the transistors give -61 dB (Filter network, Stopband). The closed loop is now fitted to the
   transistors' own AC runs at the same corner and sample, and the network's and op-amp's
   equations serve only the model's tests.

Rational fit weighted by the response
   The first fit weighted every point by the inverse of its magnitude. A test loop of the network
   around a two-pole op-amp, which falls as 1/s^4 to 1e-13 at 10 GHz, then came back with a relative
   error of 1.0 to 2.7 at every order from 4 to 10: a sum of partial fractions cannot cancel its own
   1/s to 1/s^3 terms to that depth in floating point. Points below a millionth of a response's peak
   now count with an absolute error, and the same loop comes back within 2e-10. The transistors'
   loop is fitted within 1e-3 with 12 poles in every run of the sign-off.

Mismatch draws of the model's decks
   The driver, network and slew decks of one sample are separate ngspice runs. Each draws the
   sample's mismatch for its own netlist, so the driver of the driver deck and the core of the
   network deck do not share a draw with the copies that load them in the other decks. We kept them
   apart, since every term that the model takes comes from the block whose devices set it: the edge
   areas from the driver deck's driver, the closed loop, the op-amp's error and the noise from the
   network deck's core and network, all on one netlist. The loads in each deck are the other blocks'
   schematics, and the draws of different blocks are independent on a chip as well. The slew rate is
   set by the tail current and the Miller capacitors, and the model's output rate stays below a
   tenth of it, so no sample's slew enters its SFDR.

Control resistors in the surroundings
   The network deck first fed pd and range through the 1 kohm of the other benches' control sources.
   ngspice then needed true gmin stepping for the operating point and 18 s for the first DC sweep,
   and the deck took 30 CPU-seconds against 8 with pd and range driven directly (scratch copies of
   the deck, tt, sample 1, 2026-12-20). Both are static and draw no current there, so the core's
   surroundings now drive them directly. The loop bench reads the same margins to 0.0001 degree
   (ff, -40 C, both ranges).

Stopband rows at one corner
   In the CI run on 42237ea the stopband_error and stopband_loss rows read only the twenty tt runs,
   since a row with samples runs them at the typical corner unless it names its corners. They now
   name tt, ss and ff as the sfdr row does, and share its sixty runs, so the change costs nothing.

Agreement with the transistors
   The agreement bench (``benches/agreement_bench.py``) plays the short pattern on the whole circuit
   with the tone bench's own deck and on the model built from the same block runs, and compares the
   tone amplitude and hd3 of the continuous output, read at the same four points a bit, and the SFDR
   of the ADC's samples at the bench ADC's phase (phase 0 of the model). Model less transistors, in
   the CI run of 2026-12-20:

   ======  ======  ==============  ===================  ===========  ===================  ==========
   Corner  Range   Amplitude (dB)  hd3, transistors /   hd3 (dB)     ADC-view SFDR,       SFDR (dB)
                                   model (dBc)                       transistors / model
   ======  ======  ==============  ===================  ===========  ===================  ==========
   tt      narrow  -0.032          -76.20 / -76.49      -0.29        66.26 / 66.45        +0.19
   ss      narrow  -0.036          -77.32 / -77.12      +0.21        70.33 / 70.58        +0.25
   ff      narrow  -0.032          -76.55 / -78.15      -1.61        62.04 / 62.02        -0.03
   tt      wide    -0.059          -80.58 / -82.14      -1.56        42.08 / 41.96        -0.13
   ss      wide    -0.055          -76.68 / -80.23      -3.56        46.20 / 46.09        -0.11
   ff      wide    -0.058          -89.55 / -95.54      -6.00        37.82 / 37.86        +0.04
   ======  ======  ==============  ===================  ===========  ===================  ==========

   The amplitude row is locked at 0.25 dB. The project holds hd3 within 2 dB in the narrow range
   and the ADC-view SFDR within 1 dB in both ranges. The short pattern's own floor sets its ADC-view
   SFDR (62 to 70 dBc narrow, 38 to 46 dBc wide), so that row holds the model's stopband and noise
   folding to the transistors' on the same bits. The model reads hd3 low in the wide range, by 1.6
   to 6.0 dB. There the tone bench reads -89.6 dBc at ff, where its time step moves hd3 by up to
   9 dB (CPU time, Tolerances of the tone and idle benches), and the model's static op-amp error
   misses part of the op-amp's hd3 (Third harmonic of the driver's load), so hd3 has no row in the
   wide range, where no linearity is specified.

Third harmonic of the driver's load
   The model's driver has edges that do not depend on the signal. With the first input pole, 5 kohm
   from the driver, the tone bench read hd3 at -75.1 dBc at tt, narrow against -76.5 dBc on the model,
   and the same deck with a linear 100 ohm driver in place of bouts_driver read -76.6 dBc (scratch
   runs, extracted core, 2026-12-20). The driver's nonlinear output resistance under the larger edge
   currents had added the difference, so the pole moved to 10 kohm from the driver (Filter network,
   Stopband). A 234 kHz sine through the same network and core on transistors reads hd3 0.7 dB (tt,
   narrow), 1.0 dB (ff, narrow) and 1.7 dB (tt, wide) above the model's static error, with the
   input error's third harmonic 27 to 46 degrees ahead of the static one (scratch transient of the
   network deck, 2026-12-20). That part of the op-amp's error grows with frequency, which a DC sweep
   cannot see, and it is why the model reads hd3 low in the wide range.

Sign of the cubic term
   The tests compared harmonic magnitudes only, so a flipped sign of the op-amp's error passed them.
   A test now plays a sine through a network far above it with a compressive cubic of either sign:
   the tone must fall by 1.5 k3 A^2 and the third harmonic must be in phase with sin 3wt. With the
   sign flipped in ``filter_output`` that test fails and every other model test passes.

Driver finger fault
   The planted fault ``driver_gate_finger`` draws the p side's gate NMOS with one finger of 3 um
   instead of two. In the CI run of 2026-12-20 every ss sample fell below the 66 dBc limit at both
   temperature ends (62.5 to 65.4 dBc at -40 C, 62.8 to 65.2 dBc at 85 C), while tt read 66.3 to
   69.8 dBc and ff 68.7 to 72.5 dBc. An earlier CI run, before the input pole, read 62.8 to 65.2 dBc
   at ss. A scratch
   run of the model bench on the patched driver before that (two samples at ss) read p-side rise and
   fall area delays of 215.8 and 182.2 ps against 184.1 and 186.9 ps on the n side, a lone-pulse
   asymmetry of -0.58 % of a bit. Two other slips were tried first and are not caught by the SFDR
   row: the p side's output PMOS with a finger fewer (75.6 dBc at tt) and the p side's gate enable
   NMOS with one finger instead of four (69.8 dBc at tt).

False edge asymmetry from the ideal step
   The first reading of the area delays put the ideal step on the simulator's time points, so the
   step was smeared over the interval before the edge, and an edge reading swung by up to 68 ps
   with the local step (240 ps against 172 ps in one cycle). At nominal it showed a lone-pulse
   asymmetry of 0.24 % of a bit where the asym bench reads 0.01 %. The ideal step's area is now
   taken exactly, and successive cycles agree within 0.3 ps (scratch runs of the model bench, tt,
   2026-12-20).

Slew from a railed start
   The first slew deck stepped the open-loop core from one overdrive to the other. Its outputs
   started at the rails, and the recovery took the first 50 ns at ff and longer at ss, so a short
   run never ramped and a 200 ns run read 11.2 V/us at ss against 15.2 V/us from the inverting
   stage of gain one that replaced it (model bench, ss, sample 1, 2026-12-20).

Tight DC sweep
   A DC sweep with reltol 1e-7 and vntol 1e-12 did not converge at its first point, and one with
   reltol 1e-6 took 20 s at ss. Each half now starts from the operating point, with reltol 1e-5 in
   10 mV steps, and gives the same input error within 0.02 uV (model bench, ss, sample 1).

Simplifications
   The model is differential only. The closed loop is the small-signal one at the operating point,
   so the op-amp's error enters only through its DC sweep and the slew limit. Mismatch between the
   network's halves enters through the AC runs, but not the even-order terms that it gives with the
   signal. The noise above 80 MHz and the ADC's charge kick at the start of each track phase are
   left out. Each edge adds the same area whatever came before it and whatever the signal: in the
   1001 run the area delays of successive cycles agree within 0.3 ps.

Recorded runs
-------------

These runs sit outside CI and ``make check``. Each has its make target, and its results, failures
included, are kept here with the commit that they ran on. Drawing the driver, the network and the
bias changed every netlist that they simulate. ``make crossed`` and ``make schematic_figures`` were
repeated on the four drawn blocks. The mismatch, common-mode step, wake-phase, receiver-leakage and
headroom runs below were made with the core alone drawn, before that change and before the input
pole of the network and the CMFB sense switches where they say so, and are stale until they are
repeated.

Crossed corners (``make crossed``)
   The locked corners pair ff transistors with 1.32 V and bcs passives, and ss ones with 1.08 V and
   wcs passives. The specification's ranges also allow the crossings below, which are kept in a
   configuration of their own (benches/crossed.toml) so that CI does not run them. Each block's
   shortest bench ran once at -40 and 85 C at each: loop and ac for the core and network, asym with
   no mismatch for the driver, startup for the bias and start-up. The run below is on the four
   extracted blocks (commit b5af6ef, 2026-12-21). Every block works and meets its rows at every
   crossing, and nothing needed mending.

   ===============================  ============  ============  ============  ===============
   Corner                           PM (deg)      CM PM (deg)   Corner (MHz)  Start-up (us)
   ===============================  ============  ============  ============  ===============
   ff, 1.08 V, bcs                  79.1 to 89.3  59.2 to 59.5  1.15 to 1.19  0.80 to 1.05
                                                                4.30 to 4.65
   ss, 1.08 V, bcs                  81.5 to 91.8  60.8 to 62.4  1.14 to 1.18  0.90 to 1.05
                                                                4.35 to 4.58
   ff, 1.32 V, wcs                  79.7 to 89.7  63.6 to 64.7  0.78 to 0.81  0.85 to 1.10
                                                                2.97 to 3.18
   ===============================  ============  ============  ============  ===============

   The corner column gives the narrow range over the wide one. The lowest common-mode margin is
   59.2 degrees (ff, 1.08 V, bcs, narrow, -40 C), as at the locked ff corner. The wide corner comes
   closest to its limit at 2.971 MHz and the narrow one at 0.782 MHz (both ff, 1.32 V, wcs, 85 C),
   and the asym figure lies between -0.0008 and +0.0001 % of a bit. The run took 29.6 CPU-minutes
   with two runs at a time. The run before it, on the extracted core with the other blocks as
   schematics and before the input pole and the sense switches (2026-12-20), read 59.3 degrees of
   common-mode margin at worst and 2.913 MHz in the wide range.

Mismatch (``make mismatch``)
   Ten fixed-seed mismatch samples at tt, 27 C, with the core alone drawn and extracted
   (2026-12-20). The loop and ac benches give the output offset (outp - outn) and the common-mode
   error (output common mode less vcm) at the loop bench's operating point, both phase margins and
   the -3 dB corner. The tone bench gives hd2 and hd3 of the short pattern in the narrow range,
   which the model will have to reproduce.

   =======  ======  ===========  =============  ========  ===========  ==========  =========  =========
   Range    Sample  Offset (mV)  CM error (mV)  PM (deg)  CM PM (deg)  f3db (MHz)  hd2 (dBc)  hd3 (dBc)
   =======  ======  ===========  =============  ========  ===========  ==========  =========  =========
   narrow   1       0.94         7.05           80.56     63.51        0.966       -85.1      -76.6
   narrow   2       -0.42        8.10           81.39     63.68        0.965       -87.3      -76.0
   narrow   3       0.60         5.36           81.14     63.24        0.967       -84.8      -77.0
   narrow   4       3.84         6.62           81.25     63.39        0.966       -85.5      -76.6
   narrow   5       2.36         7.30           80.93     63.72        0.967       -85.4      -77.3
   narrow   6       0.61         4.13           81.01     63.18        0.964       -86.7      -76.2
   narrow   7       1.60         7.25           80.90     63.51        0.967       -84.7      -77.0
   narrow   8       -1.11        9.17           80.87     63.63        0.965       -85.0      -76.8
   narrow   9       -1.24        5.97           81.20     63.56        0.966       -77.5      -76.9
   narrow   10      -1.15        8.90           80.69     63.80        0.964       -87.9      -76.2
   wide     1       0.57         4.75           90.68     62.45        3.752
   wide     2       -0.58        6.10           90.97     62.39        3.758
   wide     3       0.68         3.71           90.94     62.32        3.759
   wide     4       4.04         4.81           91.02     62.37        3.756
   wide     5       1.76         4.71           90.81     62.43        3.760
   wide     6       0.10         2.06           90.92     62.31        3.750
   wide     7       1.27         5.02           90.99     62.55        3.758
   wide     8       -1.14        6.73           90.79     62.46        3.756
   wide     9       -1.12        3.29           91.03     62.44        3.756
   wide     10      -0.63        6.06           90.52     62.42        3.753
   =======  ======  ===========  =============  ========  ===========  ==========  =========  =========

   The offset spreads by 1.7 mV (sigma, narrow) and 1.6 mV (wide) about a mean near 0.5 mV, and
   the common-mode error lies between 2.1 and 9.2 mV. The phase margins move by less than 0.9
   degrees over the samples. Without mismatch the narrow tone reads hd2 at -90.1 dBc and hd3 at
   -76.6 dBc (sign-off run of the same day). Mismatch brings hd2 to -84.7 to -87.9 dBc, and to
   -77.5 dBc in sample 9, while hd3 stays between -77.3 and -76.0 dBc. The eleven tone runs took
   174 minutes of run-folder time with four runs sharing the machine with the sign-off.

Common-mode step (``make cm_step_check``)
   The cm_step bench has the loop bench's surroundings and steps the common mode seen at the core's
   sense ports by 10 mV, where the loop bench breaks the common-mode loop, so the outputs move by
   -10 mV. It prints the overshoot and the settling time to 1 % of the step, and runs on the same
   merged extraction of the core as the sign-off rows (2026-12-20). A second-order loop with the same
   overshoot would have the phase margin given beside it, next to cm_phase_margin from the loop
   bench of the CI run at the same point. No row uses the bench, so CI does not run it.

   ======  ======  =====  =============  ===========  ==================  ======================
   Corner  Range   Temp   Overshoot (%)  Settle (ns)  PM from step (deg)  Loop bench CM PM (deg)
   ======  ======  =====  =============  ===========  ==================  ======================
   tt      narrow  -40 C  7.7            86           61.2                63.6
   tt      narrow  85 C   7.4            106          61.7                63.7
   tt      wide    -40 C  10.2           43           58.3                62.5
   tt      wide    85 C   9.9            54           58.8                62.5
   ss      narrow  -40 C  6.6            107          62.6                66.0
   ss      narrow  85 C   6.3            126          62.9                65.9
   ss      wide    -40 C  8.3            56           60.6                66.2
   ss      wide    85 C   8.0            66           60.9                65.8
   ff      narrow  -40 C  9.1            72           59.6                61.1
   ff      narrow  85 C   8.6            90           60.2                61.4
   ff      wide    -40 C  12.5           35           55.8                59.0
   ff      wide    85 C   12.0           45           56.4                59.3
   ======  ======  =====  =============  ===========  ==================  ======================

   Both put the lowest margin at ff, wide, -40 C. The step reads 1.5 to 5.6 degrees below the loop
   bench, as a loop with more than two poles will, and no case rings: the wide range settles to 1 %
   within 35 to 66 ns and the narrow range within 72 to 126 ns. On the schematic of the core before
   the wake repair the overshoot was 3.2 to 6.9 %, so the 50 kohm sense and the extraction have
   roughly doubled it.

Wake against the release phase (``make wake_phase_sweep``)
   The idle bench releases pd at a bit boundary, where the idle pattern 1001 starts, so the filter
   sees no start-up step. This run delays every release by k/8 of a bit (k = 0 to 7, the deck
   parameter ``release_phase``, which every row leaves at 0) against the bit stream, at tt, 27 C in
   both ranges, on the extracted core with the plate ties open in power-down (2026-12-20). Each
   entry gives the differential and the common-mode wake in ns for receiver case 0 (differential
   extreme), 1 (common mode near vdd) and 2 (common mode near vss).

   =====  =============  =============  =============  =============  =============  =============
   Phase  Narrow 0       Narrow 1       Narrow 2       Wide 0         Wide 1         Wide 2
   =====  =============  =============  =============  =============  =============  =============
   0      552.9 / 202.9  2.9 / 202.9    652.9 / 302.9  252.8 / 152.8  252.8 / 152.8  202.8 / 202.8
   1      602.1 / 202.1  2.1 / 202.1    702.1 / 302.1  252.1 / 152.1  252.1 / 152.1  202.1 / 202.1
   2      651.3 / 201.3  1.3 / 201.3    701.3 / 301.3  201.3 / 151.3  251.3 / 151.3  101.3 / 201.3
   3      650.5 / 200.5  0.5 / 200.5    700.5 / 300.5  100.5 / 150.5  250.5 / 150.5  200.5 / 200.5
   4      699.7 / 199.7  499.7 / 199.7  649.7 / 299.7  149.7 / 149.7  199.7 / 149.7  199.7 / 199.7
   5      698.9 / 198.9  598.9 / 198.9  648.9 / 298.9  198.9 / 148.9  198.9 / 148.9  248.9 / 198.9
   6      698.2 / 198.2  648.2 / 198.2  648.2 / 298.2  198.2 / 148.2  198.2 / 148.2  248.2 / 198.2
   7      697.4 / 197.4  647.4 / 197.4  597.4 / 297.4  247.4 / 147.4  147.4 / 147.4  247.4 / 197.4
   =====  =============  =============  =============  =============  =============  =============

   The ADC keeps its sampling instants, so a later release shortens every figure by 0.78 ns a step,
   and a figure moves by a whole sample (50 ns) where the start-up step keeps one more sample
   outside the 5 mV band. The common mode does not notice the phase. In the narrow range the
   in-phase release is the best case: the worst case reads 652.9 ns at phase 0 and 697.4 to
   702.1 ns at every other phase, and the differential output of case 1, which never leaves the
   band at phases 0 to 3, takes 500 to 648 ns from phase 4 on. In the wide range phase 0 is the
   worst, at 252.8 ns against 199.7 to 252.1 ns. The sign-off's in-phase release therefore reads
   the narrow wake one sample (49 ns) short at tt and the wide wake not short, and the narrow
   figure keeps 798 ns to its limit at the worst phase.

   The sleep figures that the idle bench prints move with the phase too, from 0.107 to 0.217 uA,
   although nothing asleep depends on it. The 200 ns window moves with the release, and at phases 5
   to 7 one of its ends falls on an edge of the bench ADC's clock, where the supply current spikes
   to about 80 uA. The window sums the simulator's time points inside it without interpolating its
   ends, so part of the spike drops out or enters. With interpolated ends the first power-down of
   the narrow run reads 0.208 to 0.211 uA at phases 0 and 4 to 7. At phase 0 the ends lie 4 ns from
   the clock edges, so the sign-off figure is not affected.

   The sixteen runs took 42.1 CPU-minutes, about 240 s each in the narrow range and 70 s in the
   wide range. They were made before the plate ties opened in power-down (see Capacitor plate ties
   leaking into the outputs), and the wide-range runs were repeated after that change. The table
   gives the repeat. It reads the same worst case at every phase, and three differential entries
   had stood one sample (50 ns) away before: 200.5 ns at phase 3 and 99.7 ns at phase 4 for case 0,
   and 97.4 ns at phase 7 for case 1. The change leaves the narrow range as it was.

Receiver leakage (``make receiver_leakage``)
   The leakage bench (benches/leakage.sp, configuration benches/leakage.toml) puts BOUTS to sleep as
   the idle bench does: pd high, bs high and bsb low from the bench supply, range at its level and
   iref from the bench reference. Two ideal sources stand for the receiver. They hold both outputs
   at 0.6 V (the common case) from power-down at 100 ns to 1 ms, since at tt the floating nodes
   asleep take about 600 us to settle, then step them to 0.85 and 0.35 V in 1 us (the split case)
   and hold them to 2 ms. Each case's DC current is the mean over the last tenth of the case, which
   must lie within 1 % (or 50 pA) of the tenth before. The DC resistance between the outputs is the
   differential voltage step divided by the step of (ip - in) / 2 from the common to the split case,
   so it counts return paths through the supplies as well as paths straight across. The AC runs
   drive each output alone with the other at AC ground, from their own operating point with pd at
   its DC level and both outputs at 0.6 V, and that operating point must agree with the common case
   within 5 % (or 50 pA). The capacitance is Im(I) / (2 pi f V) and the conductance Re(I) / V. A
   positive current flows into BOUTS.

   On the four extracted blocks (commit 9dc027d, 2026-12-21), at ff (1.32 V, 85 C) and tt (1.2 V,
   27 C):

   ======  ======  =========================  =========================  ============  ===================
   Corner  Range   Common case (nA)           Split case (nA)            Between the   outp at 1 MHz
                   outp / outn / supply uA    outp / outn / supply uA    outputs       C (pF) / G (uS)
   ======  ======  =========================  =========================  ============  ===================
   ff      narrow  -119.62 / -120.44 / 0.523  -93.05 / -148.72 / 0.524   18.2 Mohm     5.808 / 13.24
   ff      wide    -120.28 / -120.34 / 0.549  -93.62 / -148.41 / 0.550   18.3 Mohm     5.808 / 13.24
   tt      narrow  -0.821 / -0.845 / 0.0067   -0.245 / -1.549 / 0.0069   781 Mohm      5.895 / 13.84
   tt      wide    -0.842 / -0.849 / 0.0069   -0.267 / -1.550 / 0.0071   784 Mohm      5.895 / 13.84
   ======  ======  =========================  =========================  ============  ===================

   Against the run with the core alone drawn (2026-12-20) the currents moved by 4 % at most and each
   output shows 0.16 pF more at 1 MHz, which the drawn network adds. Between the
   outputs the receiver sees 4.03 pF with 13.2 uS at 1 MHz and 2.18 pF with 56.2 uS at 10 MHz at ff
   (4.03 pF, 13.5 uS and 2.18 pF, 59.2 uS at tt). The four runs took 57 CPU-seconds.

   The paragraph below and the figures in it come from the run with the core alone drawn:

   outn reads the same capacitance and conductance as outp. Between the outputs the receiver saw
   3.97 pF with 13.0 uS at 1 MHz and 2.12 pF with 55.8 uS at 10 MHz at ff (3.97 pF, 13.3 uS and
   2.13 pF, 58.8 uS at tt). Nothing crosses straight between the outputs asleep: in a probe of the
   device currents at the operating point of the split case (ff, 85 C, narrow, schematic core), the
   sense switches carried under 1 pA and the wake clamp's gates under 0.04 nA. Each output's current
   moves by about 29 nA for 0.25 V through off devices whose leakage follows their drain voltage:
   about 12 nA a side through the driver's output devices behind their header and footer, reaching
   the outputs through R1 and R2, and about 16 nA a side through the op-amp's output PMOS behind its
   header and the sinks behind their footers. The supply current moves by only 2 nA, since one side
   leaks more from vdd by about what the other leaks less. The four runs took 26 s of run-folder time.

   Before the sense switches the same split case read 89.4 kohm between the outputs at ff and
   98.6 kohm at tt, the two 50 kohm sense resistors (extracted core before the change). The very
   first run of the common case, with the plate ties held on by the range pin, read 5670 nA into
   each output in the wide range at ff and 308 nA at tt, with 7.99 pF and 8.53 pF at 1 MHz (see
   Capacitor plate ties leaking into the outputs).

Schematics against extractions (``make schematic_figures``)
   The loop, ac, noise, startup, idle and tone benches ran at the corners and points of their rows
   with every block's hand-written schematic in place of its merged extraction (commit b5af6ef,
   2026-12-21, four runs at a time). The asym bench ran its 30 mismatch samples at tt and the model
   bench its 60 runs the same way (``signoff sim signoff/bouts.toml asym --schematic --samples 30``
   and ``model --schematic --samples 10``). The schematics are the ones that describe the drawing:
   resistors as their drawn units, the drawn finger counts, and the estimated wire loads between the
   blocks. Each sweep covers both ranges, so signoff's own verdict judges some rows at points they do
   not hold, and benches/schematic_report.py takes each row's worst figure from the runs that the row
   covers. The extracted column is the main configuration's run on the four extractions in the CI run
   (BOUTS, section Results).

   ================  ===============  ==================  ===================  ==================  ===================
   Row               Limit            Schematics          Where                Extractions         Where
   ================  ===============  ==================  ===================  ==================  ===================
   phase_margin      at least 55 deg  81.86 deg           ff, narrow, -40 C    77.48 deg           ff, narrow, -40 C
   cm_phase_margin   at least 55 deg  59.52 deg           ff, wide, -40 C      59.21 deg           ff, wide, 85 C
   corner_narrow     0.7 to 1.3 MHz   0.7776 to 1.198     ss, 85 C             0.7747 to 1.191     ss, 85 C
   corner_wide       2.8 to 5.2 MHz   2.951 to 4.736      ss, 85 C             2.937 to 4.700      ss, 85 C
   edge_asymmetry    within 0.25 %    0.0837 %            tt, 30 samples       0.1129 %            tt, 30 samples
   noise_wide        at most 150 uV   120.6 uV            ss, 85 C             121.3 uV            ss, 85 C
   sfdr              at least 66 dBc  71.33 dBc           ss, 85 C, sample 4   70.75 dBc           ss, 85 C, sample 9
   startup           at most 3 us     1.053 us            every run            1.053 us            tt, narrow
   wake_wide         at most 400 ns   302.9 ns            ss, -40 C            302.8 ns            ss, -40 C
   wake_narrow       at most 1500 ns  952.9 ns            ss, -40 C            702.8 ns            ss, -40 C
   sleep_current     at most 2 uA     0.718 uA            ff, wide, 85 C       0.634 uA            ff, wide, 85 C
   power_wide        at most 3 mW     1.574 mW            tt                   1.580 mW            tt
   power_narrow      at most 1 mW     0.555 mW            tt                   0.564 mW            tt
   function_tt       within 0.25 dB   -0.129 dB           tt, wide             -0.129 dB           tt, wide
   function          at most -60 dBc  -74.14 dBc          ss, wide             -74.10 dBc          ss, wide
   ================  ===============  ==================  ===================  ==================  ===================

   What moved:

   - The differential loop loses 4.4 degrees at its worst point, most of it to the core's own
     wiring, as with the core alone drawn (3.9 degrees). The common-mode loop moves by 0.3 degree.
   - Both corners fall by 0.4 to 0.5 % at ss, 85 C, where the extraction adds the network's wiring
     and its switches' junctions (the schematic leaves junction areas at zero). The narrow range
     keeps 0.075 MHz of margin.
   - The driver's asymmetry grows from 0.084 to 0.113 % (0.109 % in the driver's own
     configuration). The mean stays near zero (-0.003 %) and sigma grows from 0.028 to 0.037 %. The
     extraction lists the devices in another order, so each sample draws its mismatch onto other
     devices. A sigma from 30 samples has a standard error of 13 %, so the rise (1.8 standard errors
     of the difference) may be chance, and it was not pinned down further.
   - The SFDR's worst figure falls by 0.6 dB, at ss, 85 C in both, where the op-amp's hd3 sets it.
     The worst sample differs for the same reason as above. Over all 60 runs the extractions read 70.75
     to 78.89 dBc against 71.33 to 78.79 dBc, and the stretch row is missed in 10 runs against 30,
     since the drawn network's stopband costs less SFDR (stopband_loss -4.27 to -2.62 dB against -3.60
     to -1.11 dB).
   - The narrow wake falls from 952.9 to 702.8 ns in the receiver case that leaves the differential
     extreme. Its slow tail crosses the 5 mV band five ADC samples earlier, and the common-mode
     settling of the same case (302.8 ns) and the other cases do not move.
   - The sleep current reads 12 % lower on the extractions. Its cause was not traced.
   - The power rises by 5.5 uW (wide) and 9 uW (narrow), of the order of the driver's 343 fF of
     extracted wiring charged at the bit edges.
   - Noise, start-up, the wide wake and the tone's amplitude and harmonics move by less than 1 % or
     not at all.

   The target took 24 minutes of wall time with four runs at a time, while the crossed-corner run
   shared the machine, and 81 minutes of run-folder time: tone 38.0, idle 31.6, startup 9.0 and the
   loop, ac and noise runs 2.0. The asym and model sweeps took 3.4 and 5.7 minutes of wall time.

CPU time
--------

With four drawn blocks
   The CI run @CI_RUN_LONG@ in a clean clone (``.ci/run`` under ``/usr/bin/time``, eight cores,
   HOME empty, two simulations at a time) took @WALL@ s of wall time and @CPU@ CPU-minutes (@USER@
   user, @SYS@ system) for everything that CI does: the four layouts and extractions, the tests,
   and all five configurations whole with their planted faults. @BUDGET_SENTENCE@ Its run folders
   split the time as below. With two runs at a time each run's wall time is its CPU time.

@CPU_TABLE@

   DRC, LVS and extraction of the four blocks and the four layout and LVS faults took @DRC@ minutes,
   the pattern build, the tests and the layouts @BUILD@.

   We met the budget this way:

   - Couplings under 1 fF go to ground in the merged netlists. On the full netlists the transients
     ran two to four times as long (Layout, Extraction).
   - The driver's gate-finger fault is caught by model_edge_area, one model run at tt, where it
     reran the 60 runs of the sfdr row before (20.4 CPU-minutes in the CI run of 307ef36). The
     fault reads -0.4 % of a bit there, against a limit of 0.25 %.
   - The core's configuration simulates the merged netlist, as the other three do. Its loop runs
     took 18 to 132 s on Magic's netlist and take 5 to 28 s.
   - CI runs two simulations at a time. On this machine, a virtual one with eight cores that other
     machines share, a tone run at tt in the narrow range (four extractions, 2026-12-21) took
     280 CPU-seconds alone at one time of the night and 329 s two hours later, 323 to 329 s with two
     at a time, 390 to 428 s with four and 483 s with eight. The whole of ``make check`` took
     199.2 CPU-minutes with eight at a time (1,970 s, commit 1c584a8) and the first CI run with four
     drawn blocks 208.3 with four at a time (3,446 s, commit 07860b4, on the slower machine). Two at a
     time is also what a two-core CI machine runs.
   - Python runs one BLAS thread, which took the pattern build from 55 to 26 CPU-seconds.

   The tone and agreement benches still run the same transient at the same six points, about @DUP@
   CPU-minutes in the run above. The locked rows name both benches, function and power on the tone
   bench and model_agreement on the agreement bench, at the same corners and ranges, and benches
   share no results, so neither run can go without a change of the limits. The machine's own speed
   moved the same runs by 17 % within the night, so the figure above can move by as much on another
   day.

With the drawn stopband
   The CI run of 2026-12-20 on commit 307ef36 in a clean clone (``.ci/run`` under
   ``/usr/bin/time``, eight cores, nothing else running) took 2,007 s of wall time and 190.0
   CPU-minutes (188.0 user, 2.0 system) for everything that CI does. That is 10 CPU-minutes over the
   project's budget of 180. The CI run of the same day on commit 42237ea, whose benches differ only
   in the idle bench's solver and the network deck's 1e12 ohm, took 1,575 s and 151.2 CPU-minutes
   and read every figure the same. Its unchanged tone deck ran 210 to 272 s a run against 329 to
   435 s here, so the machine ran about a third slower during the later run. On two cores the later
   figure still comes to about 95 minutes of runs, inside CI's 120 minutes, but the budget is missed
   on such a machine and stays open in ``signoff/pending``. The run folders of 307ef36 split the time
   as below. Each run is one ngspice thread, so its wall time is close to its CPU time.

   ===================================  ====  ============  ==========
   Bench                                Runs  Each (s)      Sum (min)
   ===================================  ====  ============  ==========
   agreement                            6     350 to 413    39.1
   tone                                 6     329 to 435    37.1
   idle                                 12    62 to 280     30.1
   model                                60    15 to 42      22.6
   asym                                 30    24 to 33      14.7
   startup                              6     65 to 107     9.1
   loop, ac and noise                   27    4 to 12       2.7
   driver_gate_finger (model)           60    16 to 28      20.4
   opamp_miller_swapped (loop)          12    6 to 18       1.8
   core configuration (loop, Magic)     12    18 to 132     8.2
   ===================================  ====  ============  ==========

   The core configuration also took 24 s for DRC, 10 s for LVS, 9 s for extraction and 13 s for its
   planted fault. Against the CI run on a8e7103 the sfdr rows doubled their model runs to both
   temperature ends, and so did the driver fault, which reruns the sfdr row at every corner. On an
   idle machine a model run costs about 25 s: 5.6 s for the driver deck, 11.2 s for the network deck
   (operating point 1.2 s, the two DC sweeps 4.2 s, the two AC runs to 10 GHz 3.4 s and .noise
   1.7 s), 3.7 s for the slew deck, and the fit and the three plays of the long pattern in Python.
   The network deck took 30 s before the core's surroundings drove pd and range directly (Linearity
   model). The tone and agreement benches each run the tone deck at the same six points, since the
   locked rows name both benches, and together they are 40 % of the sign-off. They are where the next
   savings must come from.

With the model and agreement benches
   The CI run of 2026-12-20 on commit a8e7103 in a clean clone (``.ci/run`` under
   ``/usr/bin/time``, eight cores, nothing else running) took 1,217 s of wall time and 119.9
   CPU-minutes (118.7 user, 1.2 system) for everything that CI does: the layout and both
   extractions, the tests, and both configurations whole with their planted faults. That is within
   the 180 CPU-minutes, and on two cores it comes to about 60 minutes. The run folders of the main
   configuration split the time as below (wall time of each run, eight runs at a time on the eight
   cores).

   =========  ====  ========  ==========
   Bench      Runs  Each (s)  Sum (min)
   =========  ====  ========  ==========
   agreement  6     273       27.3
   tone       6     239       23.9
   idle       12    111       22.1
   asym       30    25        12.5
   model      30    17        8.3
   startup    6     79        7.9
   loop       12    5         1.1
   ac         12    3         0.7
   noise      3     3         0.2
   =========  ====  ========  ==========

   The main configuration's spec check took 911 s of wall time and its two planted faults 114 s.
   The driver fault reruns the 30 model runs and the Miller fault the 12 loop runs on a rebuilt
   extraction. The core's configuration took 85 s for its loop runs and 33 s for DRC, LVS and
   extraction. A model run takes about 17 CPU-seconds: 4 s for the driver deck, 6 to 11 s for the
   network deck, 3 s for the slew deck and about 2 s for the model on the long pattern with its
   Python start. An agreement run takes one tone run and one model run. The tone and idle savings
   below paid for both benches. An earlier CI run of the same circuit and figures on commit
   c2a2ae3, while the model still solved its whole periodic response at every iteration, took
   1,427 s and 138.8 CPU-minutes.

The circuit before the model
   Both configurations were run whole once more on the committed circuit, in the clean clone of
   the CI run, under ``time`` (2026-12-20, eight cores, the main configuration with eight runs at a
   time, then the core's). They took 29.4 minutes of wall time and 173.9 CPU-minutes (173.1 user,
   0.8 system), which holds every simulation, DRC, LVS, both extractions and both planted faults.
   That is within the 180 CPU-minutes, with 6 to spare, and on two cores it comes to about 87
   minutes of runs, inside CI's 120 minutes. Up to five runs of the headroom and common-mode step
   targets shared the machine for part of that time, so the figure is an upper bound.

   The run folders of the main configuration split the time as below. They are wall times of runs
   that shared the machine, so they add up to 183 minutes against the 174 measured.

   =========  ====  ============  ==========
   Bench      Runs  Each (s)      Sum (min)
   =========  ====  ============  ==========
   tone       6     885           88.5
   idle       12    314           62.8
   asym       30    34            17.1
   startup    6     124           12.4
   ac         12    6             1.2
   loop       12    6             1.2
   noise      3     4             0.2
   =========  ====  ============  ==========

   The core's configuration adds 3.9 minutes of loop runs and about 1 minute of DRC, LVS and
   extraction. Against the CPU figures below, the tone runs grew by about a fifth with the 0.5 ns
   step and the extracted core. On Magic's netlist without the merged fingers a startup run took
   four times as long as on the schematic.
   The model of the next step must therefore come with savings of its own, and the idle and tone
   benches are where they lie.

Tolerances of the tone and idle benches
   Nearly all of a tone run's time points lay just after the bit edges. A 3.1 us run of the tone at
   tt, narrow (extracted core, KLU, reltol 1e-4, 2026-12-20) took 55 time points per bit. A third
   of them lay within 250 ps after an edge, and half of all steps were shorter than 10 ps. The
   truncation error of small charges held the step there, while between the edges the step sat at
   its 0.5 ns maximum. Loading the devices took 85 % of the run and the linear solver 9 %, so every
   saving had to come from fewer time points and iterations.

   The tone bench now runs with ``klu reltol=1e-3 trtol=20 chgtol=1e-13`` and the idle bench with
   ``klu reltol=1e-3 chgtol=1e-13``. The maximum steps (0.5 ns and 1 ns), the settling length, the
   start of both runs and the saved vectors did not change. A whole tone run at tt, narrow now has
   55,571 time points against 134,306.

   Every point below was run before and after the change on the extracted core (tone and idle
   benches, 2026-12-20), under ``/usr/bin/time`` on ``signoff sim``, while other simulations shared
   the machine. Each cell holds the figure before and after the change, and CPU is the user time of
   the run in seconds.

   =================  ==========  ============  ==============  ==============  ==============
   Tone run           CPU         Amp. (dB)     hd2 (dBc)       hd3 (dBc)       Power (mW)
   =================  ==========  ============  ==============  ==============  ==============
   tt, narrow         688 / 184   -0.0675 /     -90.06 /        -76.60 /        0.52790 /
                                  -0.0675       -90.07          -76.46          0.52663
   tt, wide           605 / 221   -0.1294 /     -89.53 /        -80.54 /        1.57129 /
                                  -0.1294       -89.52          -80.60          1.57029
   ss, narrow         687 / 183   -0.0636 /     -87.15 /        -77.87 /        0.45194 /
                                  -0.0636       -87.28          -77.84          0.45089
   ss, wide           697 / 241   -0.1265 /     -90.94 /        -77.73 /        1.37771 /
                                  -0.1266       -91.00          -77.35          1.37681
   ff, narrow         698 / 198   -0.0907 /     -102.24 /       -76.76 /        0.60870 /
                                  -0.0908       -101.96         -76.86          0.60799
   ff, wide           749 / 215   -0.1385 /     -97.22 /        -88.96 /        1.78259 /
                                  -0.1385       -99.40          -89.74          1.78228
   =================  ==========  ============  ==============  ==============  ==============

   The amplitude error (Amp.) moves by 0.0001 dB at most, the power by 0.24 % at most (narrow
   range), and the tone of the ADC samples by 0.007 dB at most. The largest harmonic, which is the
   function row's figure, moves by 0.38 dB at most. hd2 and hd3 stay within 0.4 dB except at ff, wide, where
   hd3 moves by 0.8 dB and hd2 by 2.2 dB.

   At ff, wide both lie 6 dB or more below the largest harmonic (hd5, -82.9 dBc), and there the
   step sets them. The same run with the new tolerances and a 0.25 ns maximum step reads hd2 at
   -96.82 and hd3 at -98.58 dBc, 2.6 and 8.8 dB away from the run with 0.5 ns, while hd5 moves by
   0.11 dB (tone bench, ff, wide, extracted core, 2026-12-20, 276 s). The change of tolerances
   therefore moves them less than the step does, and the function row's figure by 0.06 dB.

   ==================  ==========  ===========================  ===========================
   Idle run            CPU         Wake (ns)                    Sleep (uA)
   ==================  ==========  ===========================  ===========================
   tt, wide, 85 C      90 / 59     252.9, 252.9, 202.9 /        0.3045, 0.2522, 0.2374 /
                                   same                         0.3003, 0.2478, 0.2401
   tt, narrow, 85 C    240 / 148   202.9, 152.9, 652.9 /        0.3062, 0.2432, 0.2269 /
                                   same                         0.3020, 0.2403, 0.2284
   ss, wide, -40 C     94 / 59     252.9, 252.9, 202.9 /        0.2285, 0.2180, 0.2036 /
                                   same                         0.2178, 0.2120, 0.2099
   ss, narrow, -40 C   312 / 151   952.9, 252.9, 702.9 /        0.2208, 0.2284, 0.1964 /
                                   same                         0.2090, 0.2223, 0.1932
   ==================  ==========  ===========================  ===========================

   Every wake figure lands on the same ADC sample, and the sleep currents move by 0.012 uA at most.

   These settings were tried and left out:

   - KLU alone gives the same time points and the same power to seven digits as the default
     solver, and takes 7 % less CPU time (3.1 us tone run at tt, narrow, with reltol 1e-3 and
     trtol 40, 52 s against 56 s).
   - reltol 1e-3 alone halves the CPU time of the same short run (78 s against 155 s, both with
     KLU).
   - chgtol 1e-12 took the tone run at tt, narrow to 182 s but moved its power by -0.65 %.
   - trtol 40 took it to 205 s but moved hd2 from -90.06 to -92.82 dBc.
   - chgtol 1e-13 without the looser trtol took 205 s at tt, narrow, 249 s at tt, wide and 256 s at
     ff, wide, where it moved hd2 by 1.4 dB as well.
   - trtol 20 in the idle bench moved the sleep current of the first power-down from 0.3045 to
     0.2687 uA (tt, wide, 85 C).
   - A shorter settling run was not taken. In the runs before the change at tt, the narrow output
     400 bits after the start still differs from the same point one period later by 93 uV, and the
     wide output by 41 uV.

   The six tone runs of a sign-off now take 20.7 CPU-minutes on this machine against 68.7, and the
   twelve idle runs about 20.8 against 36.8, counting each idle run as the mean of the measured runs
   of its range. Applied to the split of the CI run above, the tone runs fall from 88.5 to about 27
   CPU-minutes and the idle runs from 62.8 to about 36, so the whole sign-off comes to about 85
   CPU-minutes. That leaves about 95 for the agreement bench, which costs as much as the tone bench,
   and the model.

The figures from here on were taken while the benches were shortened, on the schematic of the core
before its wake repair.


The whole sign-off must stay within 180 CPU-minutes of simulation, since CI may have two cores and a
120-minute limit, and we aim at about 120 to leave room for the drawn core and the model. A
clean-clone CI run of the first circuit summed 191 CPU-minutes over its run folders: idle 90, tone
61, startup 23, asym 16 and every other bench under 2. A whole ``.ci/run`` of that circuit on eight
cores took 29 minutes (1,731 s).

Each figure below is the user CPU time of one ``signoff sim`` run of one point, which includes
about 1 s of signoff's own work, measured on 2026-12-20 on the schematic with up to eight
simulations sharing the eight cores. The sum for a whole sign-off takes the mean of the tt and ss
runs for every run of the bench.

=========  ==============  =====  ==============  =====  ====================  =========
Bench      Run at tt       CPU s  Run at ss       CPU s  Runs in a sign-off    CPU-min
=========  ==============  =====  ==============  =====  ====================  =========
loop       wide, -40 C     9      wide, -40 C     24     12                    3.3
ac         wide, -40 C     6      wide, -40 C     21     12                    2.7
noise      wide, 85 C      5      wide, 85 C      5      3                     0.2
asym       nominal         22     nominal         22     30 samples at tt      10.8
idle       wide, 85 C      87     wide, -40 C     101    6                     9.4
idle       narrow, 85 C    283    narrow, -40 C   301    6                     29.2
startup    wide            72     wide            79     3                     3.8
startup    narrow          69     narrow          79     3                     3.7
tone       narrow          701    narrow          756    6                     72.9
cm_step    wide, -40 C     8      wide, -40 C     12     none, no row uses it  0
=========  ==============  =====  ==============  =====  ====================  =========

The benches other than tone add up to 63 CPU-minutes on this machine, against 125 for the same runs
before the changes below (idle 82.5, startup 20.2, asym 16.5, the rest 6.2). With the tone bench
the whole sign-off comes to 136 CPU-minutes here, against 198 for the same runs before. CI summed
191 where this machine gives 198, so CI should see about 131, still above the aim of 120. The
narrow idle runs are the largest share left, and nearly all of their time points lie on the edges
of the bitstream.

We shortened the idle, startup and asym runs without dropping a row, corner, case or measurement
rule:

- The idle bench wakes for 1 us (wide) or 4 us (narrow) after each release instead of 1.5 or 4.5 us.
  It keeps its three receiver cases and its 1 us of sleep.
- The startup bench runs for 4 us in both ranges instead of 7 us in the narrow range. Both ranges
  settle within 1.2 us, and the final value is still the mean of the ten ADC samples that end the
  run.
- The asym run ends at 1,500 ns, 4 bits after the last guard bit of the second period, instead of
  1,625 ns.
- These three decks run at reltol 1e-3 instead of 1e-4.

A maximum time step of 2 ns instead of 1 ns in the idle bench was tried as well. It saved 6 % of
the narrow run at tt, 85 C and 13 % of the wide run at ss, -40 C and moved no wake figure, but we
left it out, since nearly all time points lie on the bit edges, where the step is far shorter.

Each change was checked by running the same point before and after (schematic, 2026-12-20):

========================  ======================================  ======================================
Run                       Before                                  After
========================  ======================================  ======================================
idle, tt, wide, 85 C      218 s; wake 252.9, 252.9, 352.9 ns;     87 s; wake 252.9, 252.9, 352.9 ns;
                          sleep 0.287, 0.246, 0.323 uA            sleep 0.288, 0.238, 0.339 uA
idle, tt, narrow, 85 C    619 s; wake 302.9, 252.9, 702.9 ns      283 s; wake 302.9, 252.9, 702.9 ns
idle, ss, wide, -40 C     241 s; wake 353.0, 303.0, 453.0 ns;     101 s; wake 302.9, 252.9, 452.9 ns;
                          sleep 0.197, 0.241, 0.214 uA            sleep 0.194, 0.232, 0.223 uA
idle, ss, narrow, -40 C   573 s; wake 1003.0, 253.0, 803.0 ns;    301 s; wake 1002.9, 252.9, 802.9 ns;
                          sleep 0.207, 0.240, 0.220 uA            sleep 0.205, 0.233, 0.230 uA
startup, tt, wide         144 s; settle 1.053 us                  72 s; settle 1.053 us
startup, tt, narrow       265 s; settle 1.053 us                  69 s; settle 1.053 us
startup, ss, narrow       255 s; settle 1.103 us                  79 s; settle 1.103 us
asym, tt, nominal         35 s; -0.0125 %                         22 s; -0.0130 %
asym, tt, samples 1 to 3  33 s each; 0.0169, 0.0046, -0.0349 %    22 s each; 0.0175, 0.0030, -0.0385 %
========================  ======================================  ======================================

The wake figures are given for the three receiver cases in order, each the later of the differential
and the common-mode settling. The narrow idle run at tt before the change predates the pin drivers of
the bench, so its sleep current is not comparable. The asym figures move by 0.004 % of a bit at
most, against a limit of 0.25 %.

The reltol change alone, on the wide idle run at tt, 85 C with the long wakes, left every wake
figure where it was, moved the sleep currents by 0.016 uA at most, and moved no ADC sample after a
release by more than 0.95 mV, the largest differences lying in the first 110 ns of the wake. At ss,
-40 C the first wake's samples differ by up to 0.42 mV until 300 ns after the release and by less
than 0.05 mV from 350 ns on. Two wake figures of single receiver cases at ss, -40 C moved by one ADC
sample (50 ns) all the same. Their samples at 253 ns (differential) and 303 ns (common mode) lay
0.02 and 0.04 mV outside the 5 mV band, and the shorter wake moves the final value, the mean of the
last ten samples before the next power-down, by 0.03 and 0.13 mV. The worst case of each run, which
is the row's figure, did not move.
