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
loads), from one `signoff run signoff/sicchop.toml` of this tree. The corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, -20 C, high passives) and fast (ff, 1.32 V, 85 C, low passives). No
layout has been drawn yet, so nothing here comes from an extracted layout, and no model figure
exists yet.

| Figure | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| Gain at READY (dB) | channel | 61.9 | 59.8 | 61.7 | 55 to 65 |
| DC gain, GAIN low (dB) | channel | 62.0 | 59.7 | 60.0 | 55 to 65 |
| Residual input offset (uV) | channel | -0.5 | 0.4 | 10.8 | ±20 |
| Residual input offset, GAIN high (uV) | channel | -0.5 | 0.4 | 10.8 | ±20 |
| Wake-up to 1 % (us) | channel | 282 | 375 | 207 | 1000 |
| Active power (uW) | supply | 40.4 | | | 60 |
| Power-down current (uA) | supply | 0.005 | 0.0005 | 0.117 | 1 |
| Input noise at 100 Hz (nV/rtHz), .noise estimate | noise | 28.6 | 59.9 | 32.3 | 40 |
| Biquad Q | biquad | 0.52 | 0.51 | 0.53 | 3 |
| MFB Q | mfb | 0.59 | 0.60 | 0.57 | 2 |
| MFB op-amp phase margin (deg) | stability | 115 | 112 | 124 | 45 |
| MFB common-mode phase margin (deg) | stability | 76 | 80 | 76 | 45 |
| Sallen-Key buffer phase margin (deg) | stability | 70 | 70 | 69 | 45 |
| Biquad common-mode phase margin (deg) | stability | 62 | 65 | 60 | 45 |
| Bias start-up from PD (us) | startup | 3.1 | 3.6 | 2.3 | 50 |
| Reference current (uA) | startup | 0.49 | 0.36 | 0.70 | 0.1 |

The noise is an estimate from `.noise` of the chopped path held in each chop phase, folded over
the odd harmonics and referred to the demodulated gain, because ngspice has no periodic noise
analysis and its devices are silent in transient. At slow the noise misses its limit. The
modulator switches there read about six times the resistance of their design note, which is the
likely cause and has not yet been split out by contributor. The power-down current leaves out the
sequencer, which runs in d_cosim and draws no supply current. What is not met or not built yet
stands in `signoff/pending`, which CI prints.

## Use

Two commands do the set-up on a fresh machine and run the work:

```
make channel    # build everything and simulate the whole channel at typical
make test       # unit tests: measurement code, schematics, sequencer
```

Both install the Python packages in `requirements.txt` (numpy, scipy, pytest) first. The
machine needs ngspice 45, xschem, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`.

The project's sign-off is the `signoff` command, which is installed on the machine and is a
tool that this project needs. `make check` runs the tests and `signoff run` on every
configuration in `signoff/`, as CI does (`.ci/run`). Only a last line of SIGNOFF PASS is signed
off. Today the run ends in SIGNOFF FAIL, because the model, the logic bench and the flow are not
built and the noise row misses its limit at slow.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols, drawn by hand |
| `spice/` | hand-written top level: `channel_core` (the six cells and wire loads) and `channel` (with the sequencer in d_cosim) |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, one for each bench in `signoff/sicchop.toml` |
| `measure/` | figures taken from the runs: channel plateaus and wake-up, noise folding |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review and design failures |
| `crossings/` | the configuration that `make crossings` runs outside CI |

`make netlists` turns each leaf schematic into `build/CELL.spice`, which the benches simulate.
