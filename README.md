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
capacitance, each device's parallel fingers merged) replace the schematics in every channel
bench. The other blocks are schematic with estimated wire loads. The figures below come from one
run of `.ci/run` on a clean clone of commit 701ea9d, with an empty HOME. It ended with exit 0 in
33.0 minutes on 8 cores and 237.9 CPU-minutes. The channel configuration ended in SIGNOFF OPEN:
every locked row is met at every corner, and what fails is on the pending list (below). The
modulator and biquad configurations end OPEN on rows whose benches hold the undrawn bias cell and
MFB stage.
The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, high passives) and fast (ff, 1.32 V,
85 C, low passives).

| Figure | Bench | Source | tt | slow | fast | Limit |
|---|---|---|---|---|---|---|
| Gain at READY (dB) | channel | extracted core | 61.3 | 61.1 | 59.4 | 55 to 65 |
| DC gain, GAIN low (dB) | channel | extracted core | 61.6 | 61.1 | 58.9 | 55 to 65 |
| Residual input offset (uV) | channel | extracted core | -1.40 | -0.14 | 2.70 | ±20 (stretch ±5) |
| Residual input offset, GAIN high (uV) | channel | extracted core | -1.39 | -0.14 | 2.72 | ±20 |
| Offset under mismatch, 3 sigma of 30 (uV) | model | model on extracted block benches | -6.77 | -4.13 | 9.65 | ±20 (stretch ±5, goal ±10) |
| Offset under mismatch, GAIN high, 3 sigma of 30 (uV) | model | model on extracted block benches | -10.3 | -9.44 | 13.9 | ±20 |
| Output -3 dB bandwidth (kHz) | model | model | 5.39 | 3.87 | 8.04 | at least 3 |
| Model less transistor DC gain (dB) | agreement | model and extracted core | +0.06 | -0.03 | +0.08 | ±0.5 |
| Wake-up to 1 % of the raw output (us) | channel | extracted core | 243 | 313 | 161 | 1000 |
| Chop residue, peak to peak (% of output) | channel | extracted core | 0.12 | 0.05 | 0.65 | 1 |
| Active power (uW) | supply | extracted core, sequencer as kit cells | 40.9 | | | 60 |
| Power-down current (uA) | supply | extracted core, sequencer as kit cells | 0.142 | 0.108 | 0.991 | 1 |
| Input noise at 100 Hz (nV/rtHz), .noise estimate | noise | extracted core | 26.7 | 29.1 | 32.6 | 40 (stretch 25) |
| Input noise at 1.08 V and 85 C (nV/rtHz) | noise | extracted core | | 36.9 | 33.5 | 40 |
| Input noise at 0.3 / 0.9 V common mode (nV/rtHz) | noise | extracted core | 26.0 / 26.4 | 26.6 / 26.7 | 32.4 / 32.7 | 40 |
| Modulator offset into the source (uV) | modulator | extracted modulator | -1.48 | -0.53 | 2.36 | ±5 |
| 400 kHz line at the biquad input (uV) | modulator | extracted modulator | 0.46 | 0.21 | 1.07 | 5 |
| Modulator offset at 0.3 / 0.9 V common mode (uV) | modulator | extracted modulator | 6.43 / -10.8 | 0.35 / -2.54 | 74.0 / -43.4 | ±5 (pending) |
| Modulator offset with a 1 MOhm source (uV) | modulator | extracted modulator | -6.52 | -2.32 | 10.2 | ±20 (goal ±5, pending) |
| Modulator offset under mismatch, 3 sigma (uV) | model | extracted modulator | -6.68 | -4.03 | 9.59 | ±8 (pending) |
| Baseband offset under mismatch, GAIN low / high, 3 sigma (uV) | model | schematic | -0.70 / -6.95 | -0.84 / -8.30 | -1.01 / -10.1 | ±20 |
| Biquad f0 (kHz), Q | biquad | extracted biquad | 240, 0.41 | 190, 0.40 | 300, 0.43 | Q at most 3 |
| Biquad inner node and gain under mismatch, 3 sigma | biquad | extracted biquad | | ±21.9 mV, 40.5 to 44.3 dB | | ±100 mV, 39.4 to 45.4 dB |
| MFB Q | mfb | schematic | 0.54 | 0.54 | 0.53 | 2 |
| Low-pass -3 dB frequency (kHz) | lowpass | schematic | 5.84 | 4.15 | 8.88 | 3.6 |
| Low-pass gain at 1.08 V and 85 C (dB) | lowpass | schematic | | -0.25 | -0.26 | -0.5 |
| MFB op-amp phase margin, GAIN low / high (deg) | stability | schematic | 113 / 113 | 116 / 117 | 114 / 113 | 45 |
| MFB common-mode phase margin, GAIN low / high (deg) | stability | schematic | 76 / 69 | 83 / 75 | 72 / 66 | 45 |
| Sallen-Key buffer phase margin (deg) | stability | schematic | 80 | 80 | 82 | 45 |
| Biquad common-mode phase margin (deg) | stability | schematic with drawn wiring | 67 | 70 | 65 | 45 |
| Bias start-up from PD (us) | startup | schematic | 3.1 | 3.6 | 2.3 | 50 |
| Sequencer against its reference model: failures, checks | logic | RTL and routed netlist | 0 of 157406 | | | 0, at least 100 |
| Sequencer routing violations, hold slack slow / fast (ns) | flow | routed netlist | 0, 0.37 / 0.13 | | | 0, at least 0 |

An empty cell is a corner where that row does not run. The mismatch rows without corners run
their samples at tt only, and the others at tt, slow and fast. The model's figures at GAIN high
come from the same samples as those at GAIN low, because each model run takes its back bench a
second time at GAIN high (model document, section Offset). The noise is an estimate from
`.noise` of the chopped path held in each chop phase, folded over the odd harmonics, because
ngspice has no periodic noise analysis and its devices are silent in transient. It is referred
to the demodulated gain of that held chain (`held_gain_db`), so noise and gain pass the same
held load. The model carries the noise through the chopped load as it carries the signal
(model document, section Noise).

The modulator's two clock lines now come from delay-matched paths, and its layout couples each
input alike to both. The first clock section and layout left a 400 kHz line of 35 uV at the
biquad input at fast, which gave the channel 1.59 % of chop residue in the CI run of c0bd1f4
(design failures, Modulator). The offsets at 0.3 and 0.9 V of common mode at fast, the
modulator's mismatch offset at fast and the offset goal with a 1 MOhm source stay open, each
with its three attempts in the design failures. Note that the power-down current at fast has
0.9 % left, and most of it is the sequencer's kit cells (the sequencer document).

CI ran for 33.0 minutes and 237.9 CPU-minutes, against the 30 minutes and 150 CPU-minutes
it should take. The channel bench's six transients cost most of it (about 20 minutes each at
GAIN low and 16 at GAIN high, run side by side), then the model's 183 runs of about 30 CPU
seconds each, the supply bench and the agreement bench. The previous run (commit c0bd1f4) took
42.0 minutes and 297.9 CPU-minutes. Since then the channel bench steps as soon as its readings
allow (0.9 ms at GAIN low, 0.55 ms at GAIN high, a 0.5 ms second plateau), the model reads its
GAIN-high figures from the same runs, and the three configurations run side by side. The
signoff command starts the GAIN-high channel runs only after the jobs of every locked row, so
they end about 3 minutes after the others.

The datasheet (`doc/datasheet.rst`) gives the curves, the input range and the detector source and
common-mode range, and the corners document (`doc/corners.rst`) the crossings of the
specification's ranges.

## Use

Two commands do the set-up on a fresh machine and run the work:

```
make channel    # build everything and simulate the whole channel at typical
make test       # unit tests: measurement code, model, schematics, sequencer
```

Both install the Python packages in `requirements.txt` (numpy, scipy, matplotlib, pytest)
first. The machine needs ngspice 45, xschem, Magic, KLayout, Icarus Verilog, Yosys,
OpenROAD-flow-scripts (`$FLOW_HOME`) and the IHP SG13G2 PDK under `$PDK_ROOT`. `make channel`
builds the netlists, the layouts and the sequencer's flow (a few minutes), then runs the channel
bench at tt with GAIN low and high, about 15 and 11 minutes of one core on the extracted core.

The project's sign-off is the `signoff` command, which is installed on the machine and is a
tool that this project needs. `make check` runs the tests and `signoff run` on every
configuration in `signoff/`, as CI does (`.ci/run`). Only a last line of SIGNOFF PASS is signed
off. Outside CI, `make crossings` runs the benches at the crossings of the specification's
ranges, `make channel-mismatch` runs the channel at tt on 10 mismatch samples, and
`make datasheet-runs` and `make plots` make the datasheet's figures and curves.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols, drawn by hand |
| `spice/` | hand-written top level: `channel_core` (the six cells and wire loads) and `channel` (with the sequencer in d_cosim) |
| `layout/` | one Magic script for each drawn block (modulator, biquad) |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `benches/` | ngspice testbenches of the deck benches in `signoff/sicchop.toml` |
| `measure/` | figures taken from the runs (channel plateaus and wake-up, noise, supply, logic and flow reports) and the command benches |
| `model/` | the Python model: its two block benches, its equations, and the model and agreement benches |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints |
| `datasheet/` | the datasheet's own benches and their configuration, run outside CI |
| `signoff/` | the sign-off configurations (the channel, and one for each drawn block), the locked limits and the pending list |
| `tests/` | unit tests, test cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, model, sequencer, design review, design failures, corners and crossings, curves and layout pictures |
| `tools/` | build and plot scripts: merging of extracted fingers, the routed netlist as kit cells, layout pictures, datasheet curves, the mismatch spread |
| `crossings/` | the configuration that `make crossings` runs outside CI |

`make netlists` turns each leaf schematic into `build/CELL.spice`, which the benches simulate.
`make layout` runs the Magic scripts into `build/layout/CELL.gds`, extracts them through each
block's configuration and merges the parallel fingers into `build/merged/CELL.spice`, which the
channel configuration simulates. `make flow` routes the sequencer into `build/flow` and writes
its netlist of kit cells for the supply bench.
