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

| Row | Limit | Value | Margin | Worst case | Netlist | Status |
|---|---|---|---|---|---|---|
| phase_margin | at least 55 deg | 77.5 deg | 22.5 deg | ff, narrow, -40 C | four extractions | met |
| phase_margin (core configuration) | at least 55 deg | 77.9 deg | 22.9 deg | ff, narrow, -40 C | drawn core | met |
| cm_phase_margin | at least 55 deg | 59.2 deg | 4.2 deg | ff, wide, 85 C | four extractions | met |
| wake_wide | at most 400 ns | 302.8 ns | 97 ns | ss, -40 C | four extractions | met |
| wake_narrow | at most 1500 ns | 702.8 ns | 797 ns | ss, -40 C | four extractions | met |
| wake_wide_stretch | at most 200 ns | 302.8 ns | -103 ns | ss, -40 C | four extractions | not met (stretch) |
| startup | at most 3 us | 1.053 us | 1.95 us | tt, narrow | four extractions | met |
| startup (bias configuration) | at most 3 us | 1.053 us | 1.95 us | every run | drawn bias | met |
| corner_narrow | 0.7 to 1.3 MHz | 0.775 to 1.191 MHz | 0.075 MHz | ss, 85 C | four extractions | met |
| corner_wide | 2.8 to 5.2 MHz | 2.937 to 4.700 MHz | 0.137 MHz | ss, 85 C | four extractions | met |
| corner_wide (network configuration) | 2.8 to 5.2 MHz | 2.921 to 4.675 MHz | 0.121 MHz | ss, 85 C | drawn network | met |
| edge_asymmetry | within 0.25 % | 0.113 % | 0.137 % | tt, 30 mismatch samples | four extractions | met |
| edge_asymmetry (driver configuration) | within 0.25 % | 0.109 % | 0.141 % | tt, 30 mismatch samples | drawn driver | met |
| noise_wide | at most 150 uV | 121.3 uV | 28.7 uV | ss, 85 C | four extractions | met |
| sfdr | at least 66 dBc | 70.8 dBc | 4.8 dB | ss, 85 C, sample 9 of 10 | model of four extractions | met |
| sfdr_stretch | at least 74 dBc | 70.8 dBc | -3.2 dB | ss, 85 C, sample 9 of 10 | model of four extractions | not met (stretch) |
| model_agreement | within 0.25 dB | -0.058 to -0.032 dB | 0.192 dB | tt, wide | model against four extractions | met |
| power_wide | at most 3 mW | 1.580 mW | 1.42 mW | tt | four extractions | met |
| power_narrow | at most 1 mW | 0.564 mW | 0.436 mW | tt | four extractions | met |
| sleep_current | at most 2 uA | 0.634 uA | 1.37 uA | ff, wide, 85 C | four extractions | met |
| function_tt | within 0.25 dB | -0.129 dB | 0.121 dB | tt, wide | four extractions | met |
| function | at most -60 dBc | -74.1 dBc | 14.1 dB | ss, wide | four extractions | met |
| stopband_error (own) | at most 1 dB | 0.0019 dB | 0.998 dB | ss, -40 C, sample 10 of 10 | model against four extractions | met |
| stopband_loss (own) | at most 0.5 dB | -2.62 dB | 3.12 dB | tt, 85 C, sample 1 of 10 | model of four extractions | met |
| model_edge_area (own) | within 0.25 % | -0.0006 % | 0.249 % | tt, nominal | model of four extractions | met |
| agreement_hd3 (own) | within 2 dB | -1.57 to +0.09 dB | 0.43 dB | ff, narrow | model against four extractions | met |
| agreement_sfdr (own) | within 1 dB | -0.15 to +0.41 dB | 0.59 dB | ss, narrow | model against four extractions | met |

Every figure above comes from the CI run @CI_RUN@ in a clean clone (`.ci/run`, all five
configurations), at the corners tt, ss and ff of the locked limits and at -40 and 85 C where a row
asks for them. All four blocks are drawn in Magic: the driver, the network (bouts_mfb), the op-amp
with its CMFB (bouts_ota) and the bias. Each row of the main configuration, signoff/bouts.toml,
simulates the four capacitance extractions together, each with its devices' fingers merged into one
multi-finger device and its couplings under 1 fF moved to ground on both nets (`make extracted`).
Only the wires between the blocks are estimated loads, in cells/bouts.spice, since the blocks are not
yet placed and wired at the top level. Each block also has a configuration of its own that runs
DRC, LVS and extraction and holds one locked row on that block's extraction, with the other blocks as
schematics: phase_margin for the core (signoff/bouts_ota.toml), edge_asymmetry for the driver
(signoff/bouts_driver.toml), corner_wide for the network (signoff/bouts_mfb.toml) and startup for
the bias (signoff/bouts_bias.toml). The rows marked drawn core, driver, network or bias are those.
Rows marked own are the project's, in signoff/bouts.toml: they hold the model's closed loop to the
transistors' AC runs, the SFDR that the circuit's stopband costs against the ideal Butterworth of
the same corner (negative where it costs less than the ideal one), the model's driver term at the
nominal sample, and the model's hd3 and ADC-view SFDR to the transistors' on the short pattern. The SFDR
rows are judged on the model (bouts/model.py), whose closed loop is fitted to the AC runs of the same
netlists at each corner and mismatch sample, and whose other terms come from block runs of the same
netlists. signoff words the main configuration's rows as met on the configured netlists, which are
the four extractions. The stretch rows are printed and gate nothing. All five configurations end
SIGNOFF PASS, and `signoff/pending`, which CI prints, holds no unmet row. @CPU_SENTENCE@ The
design notes (doc/design_notes.rst) give what each row moved from the schematics to the extractions,
and the datasheet (doc/datasheet.rst) gives the schematic figures beside these.

## Set-up

The project needs ngspice 45, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with KLayout's
module (`$PYTHON_EXE`) and the sign-off command `signoff`, which runs the benches at every corner
and holds each figure to the specification. Only a last line of `SIGNOFF PASS` means that the design
is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make          # BOUTS plays the short tone at tt and leaves build/tone_tt_narrow.png
make check    # the tests, the four blocks' layouts and all five sign-off configurations, as CI runs them
```

Both targets first create `build/venv` with the Python package. CI runs `.ci/run`, which checks the
tools and runs `make check`.

Recorded runs sit outside CI. Their results, failures included, are kept in the design notes.

| Target | What it runs |
|---|---|
| `make layout` | the GDS of each block from its script, layout/BLOCK.tcl, in build/layout |
| `make extracted` | Magic's extraction of each block with each device's fingers merged and couplings under 1 fF moved to ground |
| `make layout-plot` | doc/bouts_layout.png with the four blocks side by side, and doc/bouts_ota_layout.png |
| `make plots` | the datasheet's plots in doc/ from fresh runs of the ac, tone, idle and model benches (benches/datasheet_plots.py), and the layout plot |
| `make headroom` | the tone at ss, 85 C in both ranges with the output PMOS's margin to saturation |
| `make crossed` | each block's shortest bench at the crossed corners (ff at 1.08 V, ss with bcs passives, ff with wcs passives) |
| `make mismatch` | loop, ac and tone benches at tt with ten fixed-seed mismatch samples |
| `make cm_step_check` | a common-mode step on the extracted core at every corner |
| `make wake_phase_sweep` | the idle bench at tt with pd released at eight phases of a bit, both ranges |
| `make receiver_leakage` | BOUTS asleep with both outputs held at 0.6 V, then at 0.85 V and 0.35 V: the current into each output and the supply, the DC resistance between the outputs and their capacitance, at ff and tt |
| `make matched_caps` | the capacitance of each matched net pair of the core and of the driver, and each coupling against its mirror, from Magic's extraction |
| `make schematic_figures` | the loop, ac, noise, startup, idle and tone benches at their rows' points with every block's schematic in place of its extraction, and each row's worst figure (benches/schematic_report.py) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, hand-written SPICE on sg13_lv MOS, rppd and cap_cmim |
| `layout/` | a Magic script for each block and their shared drawing procedures, the EXTBlock fix-up, the finger merge, the matched-net report and the plot script |
| `benches/` | plain ngspice decks and the Python scripts that read their waveforms |
| `bouts/` | the encoder, pattern files, spectrum and wake measurements, the rational fit and the model of the block's errors |
| `signoff/` | the five sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` with bad patterns, `faults/` with planted faults |
| `doc/` | datasheet, design review and design notes |
