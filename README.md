# BOUTS

BOUTS (bitstream output unit for test stimulus) is the baseband self-test source of a narrowband
receiver in IHP SG13G2. It turns a one-bit sigma-delta bitstream at 160 Mb/s into a clean
differential tone at 0.6 V common mode at the input of the receiver's baseband ADC. The range bit
selects a second-order Butterworth low-pass with its corner at 1 MHz (narrow) or 4 MHz (wide). BOUTS
sleeps during reception and lets its outputs float, since the receiver drives the same ADC input.

```
 bs  --+                      +---- bouts_mfb: R1 R2 R3, C1 floating, C2, range switches ----+
 bsb --+-> bouts_driver -dp,dn-+-> R1 --X-- R3 --> in+-   bouts_ota (op-amp + CMFB) out+- -+--+--> outp, outn
 pd  ---->  (edge-symmetric)                                  sense+- <--------------------+  |    ADC input,
                                                                                               |    1 pF + switch
 iref, pd, range --> bouts_bias --> ibias (x4 in wide), vcm = 0.6 V --> bouts_ota
```

The driver is what sets BOUTS apart. Both sides are the same NAND gate and output inverter, whose
rise and fall delays are matched by sizing, so the rise-fall difference that is left is common to
both sides and cancels in the differential pulse area. Only the mismatch between the sides remains, and the
`edge_asymmetry` row bounds it.

## Results

| Row | Limit | Value | Margin | Worst case | Core | Status |
|---|---|---|---|---|---|---|
| phase_margin | at least 55 deg | 77.9 deg | 22.9 deg | ff, narrow, -40 C | extracted | met |
| phase_margin (core configuration) | at least 55 deg | 79.1 deg | 24.1 deg | ff, narrow, -40 C | extracted (Magic) | met |
| cm_phase_margin | at least 55 deg | 58.8 deg | 3.8 deg | ff, wide, 85 C | extracted | met |
| wake_wide | at most 400 ns | 302.8 ns | 97 ns | ss, 85 C | extracted | met |
| wake_narrow | at most 1500 ns | 952.9 ns | 547 ns | ss, -40 C | extracted | met |
| wake_wide_stretch | at most 200 ns | 302.8 ns | -103 ns | ss, 85 C | extracted | not met (stretch) |
| startup | at most 3 us | 1.053 us | 1.95 us | tt, narrow | extracted | met |
| corner_narrow | 0.7 to 1.3 MHz | 0.782 to 1.204 MHz | 0.082 MHz | ss, 85 C | extracted | met |
| corner_wide | 2.8 to 5.2 MHz | 2.969 to 4.763 MHz | 0.169 MHz | ss, 85 C | extracted | met |
| edge_asymmetry | within 0.25 % | 0.088 % | 0.162 % | tt, 30 mismatch samples | extracted | met |
| noise_wide | at most 150 uV | 122.0 uV | 28.0 uV | ss, 85 C | extracted | met |
| sfdr | at least 66 dBc | 71.4 dBc | 5.4 dB | ss, 85 C, sample 7 of 10 | model | met |
| sfdr_stretch | at least 74 dBc | 71.4 dBc | -2.6 dB | ss, 85 C, sample 7 of 10 | model | not met (stretch) |
| model_agreement | within 0.25 dB | -0.059 to -0.032 dB | 0.191 dB | tt, wide | model against extracted | met |
| power_wide | at most 3 mW | 1.571 mW | 1.43 mW | tt | extracted | met |
| power_narrow | at most 1 mW | 0.555 mW | 0.445 mW | tt | extracted | met |
| sleep_current | at most 2 uA | 0.626 uA | 1.37 uA | ff, wide, 85 C | extracted | met |
| function_tt | within 0.25 dB | -0.130 dB | 0.120 dB | tt, wide | extracted | met |
| function | at most -60 dBc | -76.2 dBc | 16.2 dB | tt, narrow | extracted | met |
| stopband_error (own) | at most 1 dB | 0.0011 dB | 0.999 dB | ss, 85 C, sample 5 of 10 | model against extracted | met |
| stopband_loss (own) | at most 0.5 dB | -1.26 dB | 1.76 dB | tt, 85 C, sample 3 of 10 | model | met |
| agreement_hd3 (own) | within 2 dB | -1.61 to +0.21 dB | 0.39 dB | ff, narrow | model against extracted | met |
| agreement_sfdr (own) | within 1 dB | -0.13 to +0.25 dB | 0.75 dB | ss, narrow | model against extracted | met |

Every figure above comes from the CI run of 2026-12-20 on commit 307ef36 in a clean clone (`.ci/run`,
both configurations), at the corners tt, ss and ff of the locked limits and at -40 and 85 C where a
row asks for them. Rows marked own are the project's, in signoff/bouts.toml: they hold the model's
closed loop to the transistors' AC runs, the SFDR that the circuit's stopband costs against the
ideal Butterworth of the same corner (negative where the stopband is lower), and the model's hd3
and ADC-view SFDR to the transistors' on the short pattern. The op-amp with its CMFB (bouts_ota) is
drawn in Magic, and every row of the main configuration simulates its capacitance extraction, with
each device's fingers merged into one multi-finger device (`make extracted`). The driver, the
network and the bias stay hand-written schematics with estimated wire loads between the blocks. The
rows that the specification holds to the extracted core (phase_margin, cm_phase_margin, wake_wide,
wake_narrow and noise_wide) therefore run on the extraction, and so do the rows held to the
transistors. The core's own configuration, signoff/bouts_ota.toml, runs DRC, LVS and extraction of
the drawn core and holds its phase_margin row on Magic's extraction. signoff's report words the
main configuration's rows as met "on the schematic", because the driver, network and bias are
schematics, although the core in every one of those runs is the extraction. The SFDR rows are
judged on the model (bouts/model.py), whose closed loop is fitted to the AC runs of the same
netlists at each corner and mismatch sample, and whose other terms come from block runs of the same
netlists. The datasheet (doc/datasheet.rst) gives the schematic core's figures beside these. The
stretch rows are printed and gate nothing. Both configurations end SIGNOFF PASS. `signoff/pending`,
which CI prints, holds no unmet row of these two configurations. It lists the drawn driver, network
and bias with their configurations and layout fault, which are not built yet, and the CPU budget:
that CI run took 2,007 s on eight cores and 190.0 CPU-minutes of simulation and builds in all, 10
over the project's 180, on a machine that ran about a third slower than the CI run of 42237ea the
same day, which read the same figures in 151.2 CPU-minutes. The commits after 307ef36 change only
documents, plots, the pending list and a docstring.

## Set-up

The project needs ngspice 45, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with KLayout's
module (`$PYTHON_EXE`) and the sign-off command `signoff`, which runs the benches at every corner
and holds each figure to the specification. Only a last line of `SIGNOFF PASS` means that the design
is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make          # BOUTS plays the short tone at tt and leaves build/tone_tt_narrow.png
make check    # the tests, the core's layout and both sign-off configurations, as CI runs them
```

Both targets first create `build/venv` with the Python package. CI runs `.ci/run`, which checks the
tools and runs `make check`.

Recorded runs sit outside CI. Their results, failures included, are kept in the design notes.

| Target | What it runs |
|---|---|
| `make layout` | the core's GDS from layout/bouts_ota.tcl, in build/layout |
| `make extracted` | Magic's extraction of the core with each device's fingers merged |
| `make layout-plot` | doc/bouts_ota_layout.png |
| `make plots` | the datasheet's plots in doc/ from fresh runs of the ac, tone, idle and model benches (benches/datasheet_plots.py), and the layout plot |
| `make headroom` | the tone at ss, 85 C in both ranges with the output PMOS's margin to saturation |
| `make crossed` | each block's shortest bench at the crossed corners (ff at 1.08 V, ss with bcs passives, ff with wcs passives) |
| `make mismatch` | loop, ac and tone benches at tt with ten fixed-seed mismatch samples |
| `make cm_step_check` | a common-mode step on the extracted core at every corner |
| `make wake_phase_sweep` | the idle bench at tt with pd released at eight phases of a bit, both ranges |
| `make receiver_leakage` | BOUTS asleep with both outputs held at 0.6 V, then at 0.85 V and 0.35 V: the current into each output and the supply, the DC resistance between the outputs and their capacitance, at ff and tt |
| `make matched_caps` | the capacitance of each matched net pair of the core, and the couplings across its halves, from Magic's extraction |
| `make schematic_figures` | the loop, ac, noise, startup, idle and tone benches at their rows' points with the core's schematic in place of its extraction, and each row's worst figure (benches/schematic_report.py) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, hand-written SPICE on sg13_lv MOS, rppd and cap_cmim |
| `layout/` | the Magic script of the core, the EXTBlock fix-up, the finger merge, the matched-net report and the plot script |
| `benches/` | plain ngspice decks and the Python scripts that read their waveforms |
| `bouts/` | the encoder, pattern files, spectrum and wake measurements, the rational fit and the model of the block's errors |
| `signoff/` | both sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` with bad patterns, `faults/` with planted faults |
| `doc/` | datasheet, design review and design notes |
