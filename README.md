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

| Row | Limit | Value | Worst case | From | Status |
|---|---|---|---|---|---|
| phase_margin | at least 55 deg | 82.0 deg | ff, narrow, -40 C | schematic | met |
| cm_phase_margin | at least 55 deg | 66.5 deg | ff, wide, -40 C | schematic | met |
| wake_wide | at most 400 ns | 453 ns | ss, -40 and 85 C | schematic | not met, pending |
| wake_narrow | at most 1500 ns | 1003 ns | ss, -40 C | schematic | met |
| wake_wide_stretch | at most 200 ns | 453 ns | ss | schematic | not met (stretch) |
| startup | at most 3 us | 1.10 us | ss, narrow | schematic | met |
| corner_narrow | 0.7 to 1.3 MHz | 0.783 to 1.205 MHz | ss, 85 C / ff, -40 C | schematic | met |
| corner_wide | 2.8 to 5.2 MHz | 2.984 to 4.736 MHz | ss, 85 C / ff, -40 C | schematic | met |
| edge_asymmetry | within 0.25 % | 0.111 % | tt, 30 mismatch samples | schematic | met |
| noise_wide | at most 150 uV | 121.6 uV | ss, 85 C | schematic | met |
| sfdr | at least 66 dBc | none | | model | pending, no model yet |
| sfdr_stretch | at least 74 dBc | none | | model | pending (stretch) |
| model_agreement | within 0.25 dB | none | | model | pending, no model yet |
| power_wide | at most 3 mW | 1.575 mW | tt | schematic | met |
| power_narrow | at most 1 mW | 0.528 mW | tt | schematic | met |
| sleep_current | at most 2 uA | 1.34 uA | ff, narrow, 85 C | schematic | met |
| function_tt | within 0.25 dB | -0.134 dB | tt, wide | schematic | met |
| function | at most -60 dBc | -64.6 dBc | tt, wide | schematic | met |

Every figure above comes from one sign-off run of 2026-12-20 (`make check` in a clean clone, the
same run as CI), at the corners tt, ss and ff of the locked limits and at -40 and 85 C where a row
asks for them. "Schematic" means the hand-written transistor netlists with estimated wire loads.
No layout is drawn yet, so no figure comes from an extracted layout, and the rows that the
specification holds to the extracted core are judged on the schematic until then. No model exists
yet either. Every row that is not met, and every part not built yet, is listed in
`signoff/pending` with its reason, and CI prints that list.

## Set-up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command
`signoff`, which runs the benches at every corner and holds each figure to the specification. Only a
last line of `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

```
make          # BOUTS plays the short tone at tt and leaves build/tone_tt_narrow.png
make check    # the tests and the whole sign-off run, as CI runs them
```

`make` needs the Python package installed (`pip install -e ".[test]"`). CI runs `.ci/run`, which
installs what it needs into `build/venv` and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, hand-written SPICE on sg13_lv MOS, rppd and cap_cmim |
| `benches/` | plain ngspice decks and the Python scripts that read their waveforms |
| `bouts/` | the encoder, pattern files, spectrum and wake measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` with bad patterns, `faults/` with planted faults |
| `doc/` | datasheet, design review and design notes |
