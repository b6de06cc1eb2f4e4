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
        - -86.1 dBc
        - -71.7 dBc
      * - Wide, 1.08 V
        - 0.915 V
        - 162 mV
        - 135 mV
        - 26 mV
        - -61.4 dBc
        - -62.5 dBc
      * - Wide, 1.2 V
        - 0.924 V
        - 273 mV
        - 135 mV
        - 138 mV
        - -61.7 dBc
        - -63.3 dBc

   These come from the tone bench on the schematic with the core of attempt 10 above, run on
   2026-12-20 (the 1.2 V line with ``--at vdd=1.2`` as a check). The core before the wake change
   reads the same in the wide range (26.1 mV, -61.4 dBc). The short pattern peaks 0.247 V above the
   output common mode, not 0.27 V, so the output stays near 0.914 V.

   The model's vdss does not fall below about 4.2 UT in weak inversion, 129 mV at 85 C, whatever the
   width (DC sweep of the output PMOS alone at 2400u and 4800u, L = 0.2u, ss, 85 C). The wide range sits 6 mV above that
   floor at 0.23 uA/um, so a wider output PMOS or a smaller output-stage current could add at most
   those 6 mV, while the gate capacitance that the wake and the second pole see grows with the
   width. The second stage was therefore left as built. A margin of 26 mV is enough because:

   - at 5.2 UT across it, the output PMOS carries 99.4 % of its saturated current;
   - vcm is within 0.7 % of its intended value (5 mV), and the CMFB keeps the output common mode a
     few millivolts below vcm;
   - with 112 mV more headroom (1.2 V) the wide-range harmonics move by less than 1 dB, so the
     second stage's headroom is not what sets them there.

Second harmonic in the wide range
   The tone bench reads hd2 at -64.6 dBc at tt and -65.2 dBc at ff in the wide range, against -86.9
   to -100.4 dBc in the narrow range and -90.4 dBc in the wide range at ss (sign-off run, schematic).
   The function row's -60 dBc holds. The linearity rows are set in the narrow range only, where no
   switch carries signal current through a resistor, but an even harmonic in a differential path
   points at an asymmetry between its halves, and its cause has not been found yet.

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

CPU time
--------

One tone run of the short pattern (2,464 bits, whole circuit) took 590 s at tt in the narrow range
and 534 s in the wide range, on one thread with five runs sharing eight cores, in the first whole
sign-off run of the schematic (before the noise and bias changes above). The six tone runs are the
longest in CI, followed by the narrow idle runs at 440 to 480 s. That sign-off run took 150
CPU-minutes. A whole ``.ci/run`` in a clean clone on eight cores, with the circuit as built, took
29 minutes (1,731 s).
