BOUTS datasheet
===============

BOUTS is the baseband self-test source of the receiver. It takes a one-bit sigma-delta bitstream at
160 Mb/s and its complement, and drives the receiver's baseband ADC input with the bitstream's tone
under a second-order Butterworth low-pass, differential at 0.6 V common mode. The range bit sets the
corner to 1 MHz or 4 MHz. In power-down the outputs float, so the receiver can drive the same ADC
input during reception.

The bitstream comes from a cyclic on-chip memory. ``python3 -m bouts.build`` writes the patterns: a
third-order single-bit modulator puts a 0.5 V peak tone on a prime bin of a power-of-two pattern,
encoded at 0.5 V / vdd for each supply. The product pattern has 2^16 bits (409.6 us) with the tone
on bin 103 (251.5 kHz), and the ADC reads it at 20 MHz, synchronous with the bit clock, in the middle
of a bit. From each wake until the tone starts the memory plays the idle pattern 1001, which is
mid-scale and carries no tone.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one domain
   * - bs, bsb
     - input
     - bitstream and complement, 160 Mb/s, CMOS levels. bs = 1 drives outp above outn.
   * - range
     - input
     - 1 selects the wide range (4 MHz), 0 the narrow range (1 MHz). Static, may change at any time.
   * - pd
     - input
     - 1 powers the block down. Static.
   * - iref
     - input
     - 10 uA sourced into the pin, also in power-down. It flows to vss through the reference diode.
       The source must have compliance to vdd. With vdd off the pin is high impedance (1 nA at 0.1 V,
       7 nA at 0.6 V and 92 nA at 1.2 V, ff, 85 C), so it must never be driven above 1.32 V.
   * - outp, outn
     - output
     - differential tone at 0.6 V common mode, wired to the ADC input with no series switch.
       High impedance in power-down.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Reference current into iref
     - 10 uA, with compliance to vdd
   * - Bitstream
     - 160 Mb/s, bs and bsb complementary from 0 to vdd (characterised with 100 ps edges through
       500 ohm)
   * - pd and range
     - static CMOS levels (characterised with 1 ns edges through 1 kohm)
   * - Load on each output
     - the ADC's sg13_lv NMOS switch (W = 10 um, L = 0.13 um) and 1 pF cap_cmim to vss, the switch
       clocked from 0 to 1.65 V at 20 MHz, sampling in the middle of a bit
   * - Tone
     - 0.5 V peak differential near 250 kHz, the pattern encoded at 0.5 V / vdd

Operation
---------

The driver turns bs and bsb into two rail-to-rail NRZ waveforms, dp and dn. Both sides are the same
NAND gate and output inverter, sized so that each side's rise and fall delays match. What is left of
the rise-fall difference is common to both sides and cancels in the differential pulse area. The
output resistance of each side is about 100 ohm, 1 % of the filter's input resistor.

The low-pass is a fully differential multiple-feedback (Rauch) network with R1 = R2 = 2 R3 and Q =
0.707 around a two-stage Miller op-amp with an NMOS input pair. In the narrow range every resistor
and capacitor is doubled. The added resistor halves are bypassed by long-channel NMOS switches in the
wide range, and the added capacitors are connected by series switches in the narrow range, so in the
narrow range no switch carries signal current through a resistor. In the wide range the free plates
of the switched-out capacitors are tied to vss while BOUTS is awake. The op-amp and CMFB bias is
four times higher in the wide range.

Above its crossover the op-amp keeps a gain near one, so a capacitor between the middles of the
two R1 adds a pole near 15 MHz in the narrow range. No switch sits in series with it. In the wide
range the range switch puts it on the X node as part of C1. With the pole, the noise that folds
into the ADC's band from 20 to 80 MHz costs less SFDR than it would through the ideal Butterworth of
the same corner (SFDR lost to the stopband, under Characteristics). On the drawn network the
stopband does not lie below the ideal one at every frequency. It dips far below it near 40 MHz and
rises above it near 80 MHz at the typical and slow corners.

The output common mode is set by a resistive-sense CMFB against vcm, which the bias block makes as a
mirrored current into an rppd resistor. vcm therefore follows the resistor corner by about 10 %.
The sense resistors reach the sense node through PMOS switches that open in power-down.

Power-down
----------

With pd = 1 every bias line is held at its off rail, the driver's last stage floats behind its
short-channel header and footer, and every path from vdd to vss has a short-channel device off in
series. No signal node is clamped, so the outputs follow whatever the receiver drives. C1 and C2
keep the charge that the receiver's levels leave across them, so transmission gates short C1 and
both C2 after pd falls, for about 40 ns in the wide range and 90 ns in the narrow range. The gates
are open during sleep, so the receiver sees no load from them. The range switches and the capacitor
switches are open in power-down as well, so no switch gate sits high over a channel that the
receiver holds low.

When the receiver leaves the outputs near vss, the op-amp inputs sit below its bias line at wake and
the input pair is off. A catch pair on the input pair's tail, gated by the bias line, then takes the
tail current from the first-stage nodes and turns the output PMOS on. Awake it carries under 0.1 %
of the tail.

After pd falls the bias and vcm settle within about 50 ns.

Input timing at wake
   The wake figures hold when the pattern player starts the idle pattern 1001 at the bit boundary at
   which pd falls (its 50 % point), so that the running sum of the bits has zero mean and the filter
   sees no start-up step. A release later in the bit costs at most one ADC sample in the narrow range
   and none in the wide range (tt, 27 C, ``make wake_phase_sweep``, 2026-12-20, with the core alone
   drawn and extracted and the other blocks as schematics; not repeated on the four drawn blocks):

   ===============  ======================  ======================
   pd release       Wake, narrow (ns)       Wake, wide (ns)
   ===============  ======================  ======================
   at the boundary  652.9                   252.8
   1/8 to 7/8 bit   697.4 to 702.1          199.7 to 252.1
   ===============  ======================  ======================

   Each figure is the worst of the three receiver levels of the idle bench. The ADC keeps its
   sampling instants while the release moves.

What the receiver sees
   Asleep, the outputs are high impedance. With the outputs held by the receiver and the bitstream
   static, each output draws the current and shows the capacitance below, the same in both ranges
   within 1 nA and 1 fF (``make receiver_leakage``, four extracted blocks, commit 9dc027d,
   2026-12-21). A positive current flows into BOUTS. The split case holds outp at 0.85 V and outn at
   0.35 V.

   ======================  ======================  ======================  ==================
   Corner                  Both at 0.6 V           Split, outp / outn      At 1 MHz
   ======================  ======================  ======================  ==================
   tt, 1.2 V, 27 C         -0.82 to -0.85 nA       -0.24 / -1.55 nA        5.89 pF, 13.8 uS
   ff, 1.32 V, 85 C        -120 nA                 -93 / -149 nA           5.81 pF, 13.2 uS
   ======================  ======================  ======================  ==================

   Between the two outputs the receiver sees a DC resistance of 18 Mohm at ff, 85 C and 0.78 Gohm at
   tt, 27 C, through the leakage of the off output devices to the supplies, since no path crosses
   between the outputs asleep. The supply current stays at 0.52 to 0.55 uA at ff and 7 nA at tt in
   both cases. At 1 MHz the outputs show 4.03 pF with 13 uS between them, and at 10 MHz 2.18 pF with
   56 to 59 uS.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Cell
     - Ports
     - Content
   * - bouts_driver
     - vdd vss bs bsb pd dp dn
     - per side a NAND gate with pd and an output inverter behind a short-channel header and footer
   * - bouts_mfb
     - vdd vss dp dn inp inn outp outn range pd
     - R1, R2, R3, floating C1, C2, the input pole's floating capacitor, range switches, and the wake
       clamp with its pulse logic
   * - bouts_opamp
     - vdd vss inp inn outp outn cmc ibias range pd
     - two-stage Miller op-amp, NMOS input pair, nulling resistor, bias diode
   * - bouts_cmfb
     - vdd vss sensp sensn vcm cmc ibias pd
     - resistive sense with parallel capacitors and power-down switches, and an error pair driving
       cmc
   * - bouts_ota
     - vdd vss inp inn outp outn sensp sensn vcm ibias range pd
     - op-amp and CMFB
   * - bouts_bias
     - vdd vss iref pd range ibias vcm
     - reference diode, ibias (10 uA narrow, 40 uA wide), vcm, power-down switches
   * - bouts
     - vdd vss bs bsb range pd iref outp outn
     - the blocks and the estimated wire loads between them

The network takes pd as well, since its wake clamp starts when pd falls. The core has a single bias
port, and the CMFB mirrors its tail from the op-amp's bias diode, so the bias block sends one current.

The four leaf blocks (bouts_driver, bouts_mfb, bouts_ota and bouts_bias) are each drawn in Magic by
their own script in layout/ and pass DRC and LVS. They are not yet placed and wired at the top level.

.. list-table::
   :header-rows: 1
   :widths: 20 22 18 40

   * - Block
     - Size
     - Area
     - Matching
   * - bouts_driver
     - 65.4 x 33.5 um
     - 2,192 um2
     - sides mirrored about the centre line, equal tracks to dp and dn
   * - bouts_mfb
     - 211.5 x 283.2 um
     - 59,890 um2
     - resistor units of one size mirrored with dummies, switches over their halves, capacitors
       mirrored, clamp logic apart
   * - bouts_ota
     - 238.0 x 177.8 um
     - 42,313 um2
     - common-centroid input pair with dummies, halves and wiring mirrored
   * - bouts_bias
     - 60.8 x 130.0 um
     - 7,907 um2
     - mirror devices as unit copies in rows with dummies at both ends, resistors as units

Characteristics
---------------

Every figure below is the worst over the corners tt, ss and ff (1.2 V, 27 C; 1.08 V, -40 C with wcs
passives; 1.32 V, 85 C with bcs passives) and over -40 and 85 C where the row asks for both, unless
its row names a corner. The columns come from three sources:

* Schematic: every block's hand-written schematic, with estimated wire loads between the blocks
  (``make schematic_figures`` and the asym and model benches with ``--schematic``, commit b5af6ef,
  2026-12-21).
* Extracted: the same with the capacitance extractions of the four drawn blocks, from the CI run
  @CI_RUN@ (``.ci/run`` in a clean clone). Every locked row is judged on this column or on the
  model.
* Model: ``bouts/model.py``, with its closed loop fitted to the AC runs of the four extractions at
  the same corner and mismatch sample and its other terms from block runs of the same netlists
  (model and agreement benches of the same CI run).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Parameter
     - Limit
     - Schematic
     - Extracted
     - Model
   * - Differential loop phase margin
     - at least 55 deg
     - 81.9 deg
     - 77.5 deg
     -
   * - Common-mode loop phase margin
     - at least 55 deg
     - 59.5 deg
     - 59.2 deg
     -
   * - -3 dB corner, narrow range
     - 0.7 to 1.3 MHz
     - 0.778 to 1.198 MHz
     - 0.775 to 1.191 MHz
     -
   * - -3 dB corner, wide range
     - 2.8 to 5.2 MHz
     - 2.951 to 4.736 MHz
     - 2.937 to 4.700 MHz
     -
   * - Output noise, 100 Hz to 4 MHz, wide, 85 C (from .noise)
     - at most 150 uV
     - 120.6 uV
     - 121.3 uV
     -
   * - SFDR of the 2^16-bit pattern at the ADC, narrow, worst sample, phase and temperature end
     - at least 66 dBc (stretch 74 dBc)
     - 71.3 dBc (model of the schematics)
     -
     - 70.8 dBc (ss, 1.08 V, 85 C)
   * - Model's closed loop against the transistors' AC run, 10 kHz to 80 MHz
     - within 1 dB
     -
     -
     - 0.0019 dB
   * - SFDR lost to the stopband against the ideal Butterworth of the same corner
     - at most 0.5 dB
     -
     -
     - -2.6 dB (a gain)
   * - Tone amplitude against the ideal, short pattern, tt
     - within 0.25 dB
     - -0.129 dB
     - -0.129 dB
     -
   * - Model against transistors, short pattern: tone amplitude / hd3 (narrow) / ADC-view SFDR
     - 0.25 dB / 2 dB / 1 dB
     -
     -
     - -0.058 to -0.032 dB / -1.57 to +0.09 dB / -0.15 to +0.41 dB
   * - Largest of hd2 to hd5, short pattern, locked corners
     - at most -60 dBc
     - -74.1 dBc (ss, wide)
     - -74.1 dBc (ss, wide)
     - -76.5 dBc (tt, narrow)
   * - Third harmonic, ss, 1.08 V, 85 C, narrow
     -
     - -71.4 dBc (short pattern, ``make headroom``, core alone drawn)
     -
     - -73.7 to -71.9 dBc (long pattern)
   * - Driver pulse-area asymmetry, abs(mean) + 3 sigma of 30 samples, tt
     - at most 0.25 %
     - 0.084 %
     - 0.113 %
     -
   * - Power, short pattern, tt, narrow / wide
     - 1 mW / 3 mW
     - 0.555 / 1.574 mW
     - 0.564 / 1.580 mW
     -
   * - Power-down current at 85 C, every pin but iref
     - at most 2 uA
     - 0.718 uA
     - 0.634 uA
     -
   * - Wake, narrow range
     - at most 1500 ns
     - 952.9 ns
     - 702.8 ns
     -
   * - Wake, wide range
     - at most 400 ns (stretch 200 ns)
     - 302.9 ns
     - 302.8 ns
     -
   * - Start-up from a 1 us supply ramp
     - at most 3 us
     - 1.053 us
     - 1.053 us
     -

The wake figures hold for the idle bench's three receiver cases (outp near vdd with outn near vss,
both near vdd, both near vss), each after 1 us of sleep, and each figure is the worst of the three.
Other receiver levels, or a longer sleep, take several hundred nanoseconds longer in the narrow
range, and the benches do not run them.

The asymmetry row's 30 samples run at tt alone. The asymmetry is larger at the slow corner, where
the drawn driver's own asymmetry is largest, and no row holds it there.

The model gives no corner, margin or wake, since it is built for the long pattern's linearity. Its
SFDR is set at ss, 85 C by the op-amp's hd3, and at ff by the pattern and the filter. In the wide
range the model reads hd3 several dB below the transistors (ss, wide: -80.2 against -74.1 dBc),
which no row holds, since the SFDR rows are narrow-range rows. The stretch row is met in 50 of the
60 model runs and missed at ss, 85 C. The locked tone rows run each corner at its own temperature,
so ss, 85 C is given from the model and from a recorded run made with the core alone drawn.

Typical values
   At tt, 1.2 V, 27 C on the four extractions: -3 dB corner 0.938 to 0.967 MHz (narrow) and 3.60 to
   3.80 MHz (wide) over -40 to 85 C, tone amplitude -0.056 dB (narrow) and -0.129 dB (wide) from the
   ideal, largest harmonic -76.0 dBc (narrow) and -79.7 dBc (wide), power-down current 0.24 to
   0.32 uA at 85 C, and an SFDR of 74.9 to 78.9 dBc on the model over ten samples at -40 and 85 C.

Figures
-------

``make plots`` reruns the benches behind these figures and redraws them with
benches/datasheet_plots.py. The curves come from the four extracted blocks and the SFDR from the
model built on them, all run on commit 9dc027d (2026-12-21).

.. figure:: ac_response.png

   Differential gain in both ranges at tt, ss and ff, each at -40 and 85 C, with the -3 dB line and
   the corner limits shaded (ac bench).

.. figure:: tone_tt_narrow.png

   Spectrum of the short pattern in the narrow range at tt over one pattern period, without a
   window: the ADC's 256 held samples above, the continuous output below (tone bench at tt). The
   sampled floor is the short pattern's own shaped noise, folded from above 10 MHz. Its largest spur
   lies 69.6 dBc below the tone (same samples), so this pattern is too short to show the SFDR of the
   specification.

.. figure:: sfdr_model.png

   Worst-phase SFDR of the 2^16-bit pattern at the ADC in the narrow range, one point for each of
   ten mismatch samples at each corner and temperature end, with the 66 dBc limit and the 74 dBc
   stretch line (model bench).

.. figure:: wake_tt_wide.png

   ADC samples after pd falls in the wide range at tt, -40 and 85 C, for the three levels that the
   receiver leaves on the outputs in sleep. Each trace is drawn from its settled value, the mean of
   the last ten samples before the next power-down, and the grey band is the 5 mV within which the
   wake figure counts it as settled (idle bench at tt).

.. figure:: bouts_layout.png

   The four drawn blocks side by side, from the left: the core (bouts_ota), the driver, the network
   (bouts_mfb) and the bias, 0.112 mm2 in all (``make layout-plot``).

.. figure:: bouts_ota_layout.png

   Layout of the core (bouts_ota, 42,313 um2) as layout/bouts_ota.tcl draws it: the common-centroid
   input pair with its dummies, the halves and their wiring mirrored about the vertical axis with the
   matched pairs crossing in the centre gutter, and the Miller capacitors, nulling resistors and
   sense switches placed symmetrically (``make layout-plot``).
