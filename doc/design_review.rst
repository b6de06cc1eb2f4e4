Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand: headroom,
range, stability and start-up at the worst corner, the mode changes, the budgets and the CPU time of
the longest run. A second reading of the plan and the specification added cases 18 to 20. The
fourth column gives each case's outcome: the fix in the plan or the circuit, or, where a case was
measured and left as it was, the measurement and the reason. No case was closed by easing a limit.
The last column names the bench, test or run that covers each case, or says that its cover is
still pending (each pending cover is also a row of ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The common-mode loop closed inside the drawn core, so no probe could open it in an extracted
       netlist.
     - blocker
     - ``bouts_ota`` brings out ``sensp`` and ``sensn``. The top level joins them to the outputs.
     - ``benches/loop.sp`` (``cm_phase_margin`` on the extracted core, both ranges, every corner, -40
       and 85 C), and ``make cm_step_check`` on the same netlist as a cross-check.
   * - 2
     - Mid-rail range switches and clamps fell in a dead band at ss, 1.08 V, -40 C (wide corner near
       2.1 MHz).
     - major
     - Mid-rail switches are long-channel NMOS or transmission gates sized at ss, -40 C, with Ron at
       most 10 % of the bypassed half.
     - ``benches/ac.sp`` (``corner_narrow``, ``corner_wide`` at ss, -40 C), which also prints the Ron
       of each closed switch at its node voltage.
   * - 3
     - The loop bench had no ADC load. With 1 pF behind the switch the phase margin dropped from 65
       to about 47 degrees.
     - major
     - The loop, ac and noise benches carry the ADC branch with its switch closed.
     - ``benches/loop.sp``, ``benches/lib/filter_harness.spice``.
   * - 4
     - A transmission-gate ADC switch has the same dead band at 0.6 V, so the load vanished at ss.
     - major
     - The ADC load is an NMOS switch on a boosted 1.65 V clock.
     - ``benches/tone_post.py`` prints the sampled tone against the continuous one at every corner.
   * - 5
     - Output headroom was checked at -40 C. At ss, 85 C the second-stage PMOS keeps 0.139 V and no
       locked tone run covered that case.
     - minor
     - Headroom rule set at ss, 1.08 V, 85 C, 0.27 V per side.
     - ``make headroom``: the tone bench at ss, 85 C in both ranges, printing the harmonics and the
       output PMOS's source-drain voltage against its saturation voltage.
   * - 6
     - vcm had no current during the bias start at wake and fell by up to 430 mV.
     - major
     - No signal node is parked at vcm in power-down. vcm is needed only awake and starts within 50 ns.
     - Wake rows (``benches/idle.sp``), whose post script prints vcm 25, 50 and 100 ns after pd falls.
   * - 7
     - Power-up with pd low could latch with both outputs at vss and the input pair off.
     - major
     - The common-mode loop moves the outputs from any level with the input pair off. A startup row is
       locked and the AC benches refuse a wrong operating point.
     - ``benches/startup.sp`` (``startup``), operating-point checks in the loop, ac and noise benches.
   * - 8
     - The wake measure was unsound: free pd phase, a 50 ns average that hid a 30 MHz ring, no final
       value.
     - major
     - Wake is read on the ADC's 20 MHz samples against the mean of the last ten. The idle pattern
       1001 starts in phase with pd at a bit boundary.
     - ``tests/test_wake.py`` (known settling time, 30 MHz ring), ``benches/idle.sp``, and
       ``make wake_phase_sweep``, which releases pd at eight phases of a bit at tt (design notes,
       Wake against the release phase).
   * - 9
     - Short-channel NMOS power-down switches at 0.65 V could not turn on at ss, -40 C.
     - major
     - Covered by the fixes of 2 and 6.
     - ``benches/idle.sp`` at ss, -40 C.
   * - 10
     - A garbled or wrong-length pattern was not refused.
     - minor
     - The loader refuses lengths other than 2^n (n at least 11), symbols other than 0 and 1,
       non-prime bins and patterns that do not match their encoder parameters.
     - ``tests/cases`` (one flipped bit, 2^16 - 8 bits, 2^16 + 1 bits, a symbol 2), ``tests/test_pattern.py``.
   * - 11
     - Kind models runs no DRC or LVS, so a drawn short would land green.
     - blocker
     - The drawn core gets a configuration of kind analog.
     - ``signoff/bouts_ota.toml`` (DRC, LVS, extraction and ``phase_margin`` on the drawn core). Its
       planted fault, one unit of the input pair on the wrong input, fails LVS.
   * - 12
     - The SFDR floor at ff is about -68 dBc at the worst ADC phase, not -73 dBc.
     - major
     - SFDR is read at the worst of eight ADC phases and the encoder selects its pattern by the
       worst-phase floor at 1.2 MHz.
     - Encoder selection in ``bouts/encoder.py``. ``tests/test_model.py`` holds the model with ideal
       circuit terms to a direct FFT of the pattern through the ideal filter, within 0.5 dB at each of
       the eight phases. The ``sfdr`` row (``benches/model_bench.py``) reads 71.0 dBc at worst, at ff.
   * - 13
     - Power-down leakage at ff, 1.32 V, 85 C through output clamps into the vcm resistor.
     - major
     - No output clamps, and every path from vdd to vss has a short-channel device off in series.
     - ``sleep_current`` at ff, 85 C, both ranges (``benches/idle.sp``).
   * - 14
     - CI time was at or over the 30 minute aim.
     - major
     - Power rows read from the tone bench, long runs start from an operating point.
     - CI log, and the CPU time of one tone run in the design notes.
   * - 15
     - The wake line for the idle start-up and the C2 step were wrong.
     - minor
     - Idle pattern 1001 in phase, C2 step of 64 mV, CM and differential settling run together.
     - ``benches/idle_post.py`` prints the differential and CM settling apart.
   * - 16
     - Clamping the outputs in power-down would load the receiver on the shared ADC input.
     - major
     - Outputs float in power-down.
     - ``make receiver_leakage`` (``benches/leakage.sp``), which holds both outputs at 0.6 V asleep
       and prints the current into each output and its capacitance at ff, 85 C and tt, 27 C (design
       notes, Receiver leakage).
   * - 17
     - The noise budget's total was 137 uV rss, not 130.
     - minor
     - Op-amp line set to 80 uV.
     - ``noise_wide`` (``benches/noise.sp``), with ``benches/noise_post.py`` printing each group of
       contributors.
   * - 18
     - Charge left across C1 by the receiver during sleep rings out after pd falls and breaks both wake
       limits at ss. The idle bench left the outputs undriven, so it did not show.
     - major
     - Transmission gates short C1 and both C2 after pd falls, for about 40 ns in the wide range and
       90 ns in the narrow range. They are open in sleep, so the receiver sees no load. The remaining
       wide-range miss at ss is case a below.
     - ``benches/idle.sp`` drives the outputs during sleep to the differential extreme (the reversed
       one is the same case by symmetry) and to a common mode near each rail, and lets go at pd.
   * - 19
     - An amplifier stuck at a rail passes the start-up and wake rows, since settling is judged
       against the run's own final value.
     - major
     - The startup and idle benches give no figure unless the final common mode is within 50 mV of
       the intended vcm (0.6 V scaled by the resistor corner) and the final differential output is
       within 50 mV of zero.
     - ``benches/benchdata.py``, ``benches/startup.sp``, ``benches/idle.sp``.
   * - 20
     - The model's op-amp has a constant gain and no distortion, so a -61 dBc third harmonic could
       pass as 66 dBc SFDR.
     - major
     - The model takes the loaded op-amp's input against its output from a DC sweep of the core in its
       own filter at each corner and sample. Its harmonics are printed beside those of the same
       short-pattern transient on the transistors.
     - ``benches/agreement_bench.py``. At tt the narrow hd3 reads -77.0 dBc on the model and -76.5 dBc
       on the transistors, against -87.4 dBc with the op-amp's excess input left out (design notes,
       Linearity model).

First circuit
-------------

The first whole circuit was reviewed the same way from its netlists, benches and sign-off report.
Its cases are lettered to keep them apart from the plan's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - a
     - wake_wide read 453 ns at ss against 400 ns with the common mode left near vss, since the output
       PMOS gates were lifted by the first-stage bleeds alone while the input pair was off.
     - major
     - A catch pair on the input pair's tail, gated by ibias, takes the tail current while the inputs
       sit below ibias. The CMFB sense resistors went from 200 to 50 kohm, so the sense node follows
       the outputs' overshoot. Worst wide wake 303 ns (design notes, Wake after the receiver held the
       outputs).
     - ``wake_wide`` and ``wake_narrow`` (``benches/idle.sp``), three receiver cases, every corner,
       -40 and 85 C.
   * - b
     - The tone bench read hd2 at -64.6 dBc in the wide range at tt, against below -86 dBc in the
       narrow range, on a netlist symmetric by construction.
     - major
     - The simulation's error: with the maximum step halved to 0.5 ns and reltol at 1e-5, hd2 fell
       to -89.4 dBc. The tone bench now runs with a 0.5 ns step, and 0.25 ns moves hd2 and hd3 by at
       most 0.3 dB in either range (design notes, Second harmonic in the wide range).
     - ``function`` and ``function_tt`` (``benches/tone.sp``), every corner, both ranges.
   * - c
     - The loop bench stood in for the bias block with an ideal current and an ideal vcm source.
     - minor
     - The loop bench contains bouts_bias, fed from the bench reference. The common-mode margin fell
       by up to 3 degrees.
     - ``phase_margin``, ``cm_phase_margin`` (``benches/loop.sp``).
   * - d
     - The DC operating point at ss, -40 C converged only through ngspice's transient fallback.
     - major
     - Three nodes had no DC path: the free plates of C1b and C2b in the wide range, now tied to vss
       by four switches, the bench's ADC hold capacitors behind an open switch at t = 0, now tracking
       from the start, and the loop bench's ideal bias. The startup run starts from every node at
       0 V and needs no operating point. The ac, loop and noise benches then found a real DC
       solution at ss, -40 C, but the tone bench at ss still fell back to a transient until case r.
     - The sign-off report, which notes every fallback. It still noted the tone bench at ss after
       this fix (case r).
   * - e
     - The ac and noise benches drove the network through 60 ohm, while the driver is sized to 100 ohm.
     - minor
     - The harness holds a copy of the driver under load and sets the source resistance to its value
       at the corner, 74 to 142 ohm.
     - ``corner_narrow``, ``corner_wide``, ``noise_wide``.
   * - f
     - In the wide range S1, S2 and S3 kept their gates high in power-down, and about 0.8 uA of gate
       current flowed from the range pin into the receiver's node, unseen by sleep_current.
     - major
     - The range switches are gated by NOR(NOT range, pd). The idle bench drives every pin from the
       bench supply and counts each pin's current in ``sleep_current``. The range pin now carries
       0.0007 uA at ff, 85 C.
     - ``sleep_current`` (``benches/idle.sp``), both ranges, every corner at 85 C, and
       ``make receiver_leakage``, which reads what flows into the outputs.
   * - g
     - The bench's ideal 10 uA reference drove its pin beyond the thin oxide's limit before vdd was up
       (6.6 V at tt in the startup bench).
     - minor
     - The bench reference falls to zero current as its pin nears the bench supply. The datasheet
       gives what the pin may see with vdd off.
     - ``benches/startup.sp``, which prints the peak of the pin against vdd.
   * - h
     - On a fresh machine ``make`` failed, since numpy and scipy existed only in CI's environment.
     - major
     - ``make`` and ``make check`` create build/venv with the package before they run, and CI calls
       ``make check``.
     - ``.ci/run`` in a clean clone with an empty HOME.
   * - i
     - The output PMOS was estimated at about 5 mV above saturation at the tone's peaks at ss, 85 C.
     - major
     - Measured instead: 26 mV in the wide range and 35 mV in the narrow range above the model's
       saturation voltage, whose weak-inversion floor leaves the second stage at most 6 mV more to
       win. The second stage is unchanged (design notes, Output headroom at ss, 85 C).
     - ``make headroom``.
   * - j
     - In the wide range the ties J1 and J2 held the free plates of C1b and C2b at vss in power-down,
       and with the receiver holding the outputs at 0.6 V about 5.7 uA a side flowed through R2, R3
       and the leaking long-channel T switches into them at ff, 85 C, unseen by sleep_current.
     - major
     - The ties take their gate from ``wide`` and open in power-down. 122 nA a side remain at ff,
       85 C, flowing out of BOUTS, the same as in the narrow range (design notes, Capacitor plate ties
       leaking into the outputs).
     - ``make receiver_leakage``.

Signed-off circuit
------------------

The circuit signed off with its core drawn and its model was read again: netlists, the layout
script and its extraction, the model and its benches, the run folders, the datasheet, and the
product code as a new user would try it. Its cases continue the letters above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - k
     - The model's op-amp was fitted at the phase of its unity-gain point but not its magnitude, so
       its filter fell to -71 dB at 40 MHz where the transistors' closed loop gave -61 dB. The
       pattern through the transistors' closed loop read 73.1 dBc at tt and 68.4 dBc at ff against
       the model's 75.6 and 71.3 dBc.
     - major
     - Fixed in the model and in the circuit. The model's filter is now a rational fit of the
       transistors' closed loop from the drive and from an error at the op-amp's input, within
       0.0011 dB from 10 kHz to 80 MHz. Above its crossover the op-amp keeps a gain near one, so the
       stopband followed R1 and C1 alone. An unswitched capacitor at the middle of R1 adds a pole near
       15 MHz in the narrow range, and the SFDR lost to the stopband went from 0.7 to 4.1 dB to a gain
       of 1.3 to 3.7 dB against the ideal Butterworth (design notes, Stopband).
     - ``stopband_error`` and ``stopband_loss`` (``benches/model_bench.py``, every corner, both
       temperature ends, ten samples), ``sfdr``.
   * - l
     - The agreement row could not fail for a wrong model term: an ideal model lay 0.067 dB from the
       transistors, and a flipped op-amp error moved the amplitude by 0.004 dB.
     - major
     - Fixed. The agreement bench also prints the model's hd3 less the transistors' and the short
       pattern's SFDR at the bench ADC's phase on both, held by rows of the project's own.
     - ``agreement_hd3`` (narrow range) and ``agreement_sfdr`` (both ranges), every corner.
   * - m
     - A wrong sign of the op-amp's cubic term passed every model test.
     - minor
     - Fixed. A compressive cubic must lower the tone by 1.5 k3 A^2 and give a third harmonic in phase
       with sin 3wt, and the test fails with the sign flipped in the model.
     - ``tests/test_model.py``.
   * - n
     - The model bench could not run a nominal sample, and its three decks took three mismatch draws
       for one sample.
     - minor
     - The nominal run is fixed (noise sequence of seed 0). The three draws were kept, for the
       reason in the design notes (Mismatch draws of the model's decks).
     - ``signoff sim signoff/bouts.toml model --corner tt --samples 0``.
   * - o
     - The CMFB sense resistors stayed across outp and outn in power-down, about 100 kohm between
       the receiver's ADC inputs.
     - major
     - Fixed. A PMOS switch in series with each sense resistor opens with pd. The receiver now sees
       18 Mohm between the outputs at ff, 85 C, through the leakage of the off output devices to the
       supplies, and 0.77 Gohm at tt.
     - ``make receiver_leakage`` (split case), ``sleep_current``, ``wake_wide``, ``wake_narrow``.
   * - p
     - The input pair's wiring was not mirrored: inp 40.5 fF against inn 38.4 fF, inp to gaten 4.67 fF
       against inn to gatep 0.045 fF.
     - minor
     - Fixed. Every matched pair's tracks are mirror images, with the pairs crossing over in the
       centre gutter. Each matched total now lies within 0.21 % of its partner, and inp to gaten
       against inn to gatep is 0.213 against 0.208 fF.
     - ``make matched_caps`` (design notes, Matched nets of the core).
   * - q
     - The sfdr row never ran slow and hot, where the narrow hd3 reaches -71.7 dBc.
     - major
     - The locked sfdr rows now run at both temperature ends. ss, 85 C is now the worst point of the
       row, set by the op-amp's hd3 there.
     - ``sfdr`` at ss, 85 C; ``make headroom``.
   * - r
     - The tone bench's operating point at ss fell back to a transient.
     - minor
     - Fixed. KLU missed the operating point at ss, -40 C on the extracted core, and the default
       solver finds it by gmin stepping. The tone bench's post script now fails a run that started
       from the transient fallback.
     - ``function`` and ``function_tt`` (``benches/tone_post.py``), every corner.
   * - s
     - The encoder accepted what it cannot encode: amplitudes up to full scale, tones above the
       range's corner and lengths that the loader then refused.
     - major
     - Fixed. Amplitudes above 0.55 of full scale (the loop overloads from 0.65 at 2^16 bits) and an
       overloaded loop are refused, a tone above the named range's corner is refused, encoder and
       loader share the 2^11 minimum, and a bad output path gives a one-line message.
     - ``tests/test_encoder.py``, ``tests/test_build.py``, ``tests/test_pattern.py``,
       ``tests/test_stimulus.py``, ``tests/cases``.
   * - t
     - The review table and notes said more than was done, and the notes' extracted column differed
       from the CI run that it claimed to repeat.
     - minor
     - Fixed. Each case gives its outcome, and the figures of the README, the datasheet and the
       design notes come from one named CI run.
     - This document, ``doc/design_notes.rst``.
