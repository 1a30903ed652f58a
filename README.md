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

Every figure below comes from the schematic (transistor level, kit models, estimated wire
loads), from one run of `.ci/run` on a clean clone of commit 3681d11. The corners are tt
(1.2 V, 27 C), slow (ss, 1.08 V, -20 C, high passives) and fast (ff, 1.32 V, 85 C, low
passives). No layout has been drawn yet, so nothing here comes from an extracted layout, and no
model figure exists yet. The GAIN-high channel figures at fast were rejected by that run's
waveform reader (repeated time points, see the design failures) and were read again from the
same waveforms with the mended reader.

| Figure | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| Gain at READY (dB) | channel | 61.9 | 60.4 | 59.5 | 55 to 65 |
| DC gain, GAIN low (dB) | channel | 62.0 | 60.2 | 59.8 | 55 to 65 |
| Residual input offset (uV) | channel | -0.4 | 1.2 | -1.3 | ±20 |
| Residual input offset, GAIN high (uV) | channel | -0.4 | 1.2 | -1.3 | ±20 |
| Wake-up to 1 % of the raw output (us) | channel | 238 | 313 | 169 | 1000 |
| Chop residue, peak to peak (% of output) | channel | 0.09 | 0.06 | 0.37 | 1 |
| Active power (uW) | supply | 40.6 | | | 60 |
| Power-down current (uA) | supply | 0.006 | 0.0005 | 0.130 | 1 |
| Input noise at 100 Hz (nV/rtHz), .noise estimate | noise | 28.6 | 34.9 | 32.4 | 40 |
| Modulator offset into the source (uV) | modulator | -0.55 | 0.19 | -1.37 | ±5 |
| Biquad Q | biquad | 0.51 | 0.51 | 0.52 | 3 |
| MFB Q | mfb | 0.54 | 0.54 | 0.53 | 2 |
| Low-pass -3 dB frequency (kHz) | lowpass | 5.68 | 4.09 | 7.85 | 3.6 |
| MFB op-amp phase margin, GAIN low / high (deg) | stability | 113 / 113 | 116 / 117 | 114 / 113 | 45 |
| MFB common-mode phase margin, GAIN low / high (deg) | stability | 76 / 69 | 83 / 75 | 72 / 66 | 45 |
| Sallen-Key buffer phase margin (deg) | stability | 80 | 80 | 83 | 45 |
| Biquad common-mode phase margin (deg) | stability | 63 | 66 | 60 | 45 |
| Bias start-up from PD (us) | startup | 3.1 | 3.6 | 2.3 | 50 |
| Reference current (uA) | startup | 0.49 | 0.36 | 0.70 | 0.1 |

Under 30 fixed-seed mismatch samples at each corner, a second clean-clone run of `.ci/run` (commit
b95130f, the same circuits) gave a worst modulator offset of -5.9 uV at 3 sigma (fast, limit
±8) and a worst baseband offset referred to the input of -1.07 uV at GAIN low and -10.7 uV at
GAIN high (fast, limit ±20). At slow the gyrator inner node sat within 24 mV at 3 sigma (limit
±100) and the biquad gain within 40.6 to 44.3 dB (limit 39.4 to 45.4).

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
off. Today the run ends in SIGNOFF OPEN, not PASS, because the model, the logic bench, the flow and the
layouts are not built.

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
