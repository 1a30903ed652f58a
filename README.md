# sicchop

sicchop is a chopper-stabilised readout channel for FET THz detectors, built as a hard macro on
IHP SG13G2 with sg13_lv devices only (1.08 to 1.32 V, -20 to 85 C). The detector's microvolt
DC signal is chopped at 200 kHz, amplified by a bandpass amplifier tuned to the chop frequency,
demodulated with the same clock and low-pass filtered. Offset and 1/f noise of the amplifier
land at the chop frequency and are filtered away, so neither beam modulation nor a lock-in
amplifier is needed.

```
 INP ──┐  ┌───────────┐ Cin ┌──────────┐   ┌──────────────┐   ┌─────────────┐   ┌──────────────┐
       ├──┤ modulator ├─||──┤  biquad  ├───┤ followers+MFB├───┤ demodulator ├───┤   lowpass    ├── OUTP
 INN ──┘  │  (CHOP)   ├─||──┤ Gm-C 42dB├───┤    23 dB     ├───┤   (CHOP)    ├───┤ Sallen-Key   ├── OUTN
          └───────────┘     └──────────┘   └──────────────┘   └─────────────┘   └──────────────┘
 CLK, PD, GAIN ──► sequencer ──► EN, RST, CHOP, GAINQ, READY     bias ──► IBQ, IMFB, ILP, VCM
```

## Results

The modulator and the biquad are drawn in Magic, and their extracted netlists (with wiring
capacitance) replace the schematics in every channel bench. The other blocks are schematic with
estimated wire loads. The figures below come from one run of `.ci/run` on a clean clone of
commit b5bc9f8, so every row that holds the modulator or the biquad stands on their extracted
layouts. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, high passives) and fast
(ff, 1.32 V, 85 C, low passives). No model figure exists yet.

| Figure | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| Gain at READY (dB) | channel | 61.6 | 60.1 | 59.5 | 55 to 65 |
| DC gain, GAIN low (dB) | channel | 61.7 | 59.9 | 59.7 | 55 to 65 |
| Residual input offset (uV) | channel | -0.4 | 0.8 | -1.4 | ±20 |
| Residual input offset, GAIN high (uV) | channel | -0.4 | 0.8 | -1.4 | ±20 |
| Wake-up to 1 % of the raw output (us) | channel | 243 | 313 | 161 | 1000 |
| Chop residue, peak to peak (% of output) | channel | 0.09 | 0.06 | 0.31 | 1 |
| Active power (uW) | supply | 40.6 | | | 60 |
| Power-down current (uA) | supply | | 0.0005 | 0.131 | 1 |
| Input noise at 100 Hz (nV/rtHz), .noise estimate | noise | 29.3 | 35.5 | 32.9 | 40 |
| Input noise at 1.08 V and 85 C (nV/rtHz), .noise estimate | noise | | 44.2 | 33.2 | 40 |
| Modulator offset into the source (uV) | modulator | | | -1.91 | ±5 |
| Biquad f0 (kHz), Q | biquad | 200, 0.49 | 158, 0.48 | 253, 0.51 | Q at most 3 |
| MFB Q | mfb | 0.54 | | | 2 |
| Low-pass -3 dB frequency (kHz) | lowpass | 5.84 | 4.15 | 8.88 | 3.6 |
| Low-pass gain at 1.08 V and 85 C (dB) | lowpass | | -0.25 | -0.26 | -0.5 |
| MFB op-amp phase margin, GAIN low / high (deg) | stability | 113 / 113 | | | 45 |
| MFB common-mode phase margin, GAIN low / high (deg) | stability | | | 72 / 66 | 45 |
| Sallen-Key buffer phase margin (deg) | stability | 80 | | | 45 |
| Biquad common-mode phase margin (deg) | stability | | | 53 | 45 |
| Bias start-up from PD (us) | startup | | 3.6 | | 50 |
| Reference current (uA) | startup | | 0.36 | | 0.1 |

An empty cell is a corner where that run printed no figure beside the worst one. The noise at
1.08 V and 85 C misses its limit at ss and stands in `signoff/pending`. Under 30 fixed-seed
mismatch samples the modulator offset was -6.3 uV at 3 sigma (fast, limit ±8), and at slow the
gyrator inner node sat within 23 mV (limit ±100) and the biquad gain within 40.6 to 44.2 dB
(limit 39.4 to 45.4). In that run the baseband mismatch rows found no operating point for the
held chain at slow; the bench now holds its floating nodes through 10 GOhm, and the run of
`.ci/run` on that change had not finished when this was written. The crossings of the
specification's ranges are recorded in the corners document (`doc/corners.rst`).

The noise is an estimate from `.noise` of the chopped path held in each chop phase, folded over
the odd harmonics and referred to the demodulated gain, because ngspice has no periodic noise
analysis and its devices are silent in transient. The power-down current leaves out the
sequencer, which runs in d_cosim and draws no supply current. What is not met or not built yet
stands in `signoff/pending`, which CI prints.

## Use

Two commands do the set-up on a fresh machine and run the work:

```
make channel    # build everything and simulate the whole channel at typical
make test       # unit tests: measurement code, schematics, sequencer
```

Both install the Python packages in `requirements.txt` (numpy, scipy, pytest) first. The
machine needs ngspice 45, xschem, Magic, KLayout, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`.

The project's sign-off is the `signoff` command, which is installed on the machine and is a
tool that this project needs. `make check` runs the tests and `signoff run` on every
configuration in `signoff/`, as CI does (`.ci/run`). Only a last line of SIGNOFF PASS is signed
off. Today no run ends in PASS, because the model, the logic bench and the flow are not built.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols, drawn by hand |
| `spice/` | hand-written top level: `channel_core` (the six cells and wire loads) and `channel` (with the sequencer in d_cosim) |
| `layout/` | one Magic script for each drawn block (modulator, biquad) |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, one for each bench in `signoff/sicchop.toml` |
| `measure/` | figures taken from the runs: channel plateaus and wake-up, noise folding |
| `signoff/` | the sign-off configurations (the channel, and one for each drawn block), the locked limits and the pending list |
| `tests/` | unit tests, test cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, corners and crossings, layout pictures |
| `tools/` | the script that draws the layout pictures |
| `crossings/` | the configuration that `make crossings` runs outside CI |

`make netlists` turns each leaf schematic into `build/CELL.spice`, which the benches simulate.
`make layout` runs the Magic scripts into `build/layout/CELL.gds`, and signoff extracts them.
