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
run of `.ci/run` on a clean clone of commit 4d06d9c, with an empty HOME. It ended with exit 0 in
20.1 minutes on 8 cores and 143.1 CPU-minutes. The channel configuration ended in SIGNOFF OPEN:
every locked row is met at every corner, and what fails is on the pending list (below). The
modulator and biquad configurations end OPEN on rows whose benches hold the undrawn bias cell and
MFB stage.
The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, high passives) and fast (ff, 1.32 V,
85 C, low passives).

| Figure | Bench | Source | tt | slow | fast | Limit |
|---|---|---|---|---|---|---|
| Gain at READY (dB) | channel | extracted core | 61.3 | 61.1 | 59.2 | 55 to 65 |
| DC gain, GAIN low (dB) | channel | extracted core | 61.6 | 61.1 | 58.9 | 55 to 65 |
| Residual input offset (uV) | channel | extracted core | -1.41 | -0.14 | 1.81 | ±20 (stretch ±5) |
| Residual input offset, GAIN high (uV) | channel | extracted core | -1.41 | -0.14 | 1.86 | ±20 |
| Offset under mismatch, 3 sigma of 30 (uV) | model | model on extracted block benches | -6.77 | -4.13 | 9.04 | ±20 (stretch ±5, goal ±10) |
| Offset under mismatch, GAIN high, 3 sigma of 30 (uV) | model | model on extracted block benches | -10.3 | -9.45 | 13.3 | ±20 |
| Output -3 dB bandwidth (kHz) | model | model | 5.39 | 3.87 | 8.04 | at least 3 |
| Model less transistor DC gain (dB) | agreement | model and extracted core | +0.06 | -0.03 | +0.08 | ±0.5 |
| Wake-up to 1 % of the raw output (us) | channel | extracted core | 238 | 311 | 197 | 1000 |
| Chop residue, peak to peak (% of output), INN driven from the reference through 1 kOhm; over 1 % at fast with INN on a stiff reference | channel | extracted core | 0.12 | 0.05 | 0.67 | 1 |
| Active power (uW) | supply | extracted core, sequencer as kit cells | 40.9 | | | 60 |
| Power-down current (uA) | supply | extracted core, sequencer as kit cells | 0.142 | 0.108 | 0.991 | 1 |
| Input noise at 100 Hz (nV/rtHz), .noise estimate | noise | extracted core | 26.7 | 29.1 | 32.5 | 40 (stretch 25) |
| Input noise at 1.08 V and 85 C (nV/rtHz) | noise | extracted core | | 36.7 | 33.4 | 40 |
| Input noise, gates settled on leakage (nV/rtHz) | noise_settled | extracted core | 26.8 | | 32.5 | 40 |
| Input noise at 1.08 V and 85 C, gates settled on leakage (nV/rtHz) | noise_settled | extracted core | | 36.6 | 33.4 | 40 |
| Settled gates against VCM (mV) | noise_settled | extracted core | +20.8 | | +12.9 | |
| Settled gates against VCM at 1.08 V and 85 C (mV) | noise_settled | extracted core | | -9.8 | -1.1 | |
| Input noise at 0.3 / 0.9 V common mode (nV/rtHz) | noise | extracted core | 26.0 / 26.4 | 26.6 / 26.7 | 32.3 / 32.6 | 40 |
| Modulator offset into the source (uV) | modulator | extracted modulator | -1.48 | -0.53 | 1.73 | ±5 |
| 400 kHz line at the biquad input (uV) | modulator | extracted modulator | 0.46 | 0.21 | 1.07 | 5 |
| Modulator offset at 0.3 / 0.9 V common mode (uV) | modulator | extracted modulator | 6.43 / -10.8 | 0.35 / -2.54 | 73.4 / -44.0 | ±5 (pending) |
| Modulator offset with a 1 MOhm source (uV) | modulator | extracted modulator | -6.53 | -2.32 | 7.50 | ±20 (goal ±5, pending) |
| Modulator offset under mismatch, 3 sigma (uV) | model | extracted modulator | -6.68 | -4.04 | 8.98 | ±8 (pending) |
| Baseband offset under mismatch, GAIN low / high, 3 sigma (uV) | model | schematic | -0.70 / -6.95 | -0.84 / -8.30 | -1.01 / -10.0 | ±20 |
| Biquad f0 (kHz), Q | biquad | extracted biquad | 240, 0.41 | 190, 0.40 | 302, 0.43 | Q at most 3 |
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
(model document, section Noise). The noise rows hold the biquad gates at VCM, as RST leaves
them. Once RST falls only the modulator's pseudo-resistors hold those gates, and within seconds
leakage and gm1's gate current move them to a new level. The settled rows take a true operating
point with RST low and no hold, which gives that level. At -20 C the gates conduct less than
gmin and have no operating point without a hold, so the slow corner runs them at 85 C only.

The pseudo-resistors and reset PMOS that hold the biquad gates sit in n-wells on VCM, so the
settled gates stay within 21 mV of VCM (design failures, Noise at 1.08 V and 85 C). The
modulator's two clock lines come from delay-matched paths, and its layout couples each input
alike to both. The first clock section and layout left a 400 kHz line of 35 uV at the
biquad input at fast, which gave the channel 1.59 % of chop residue in the CI run of c0bd1f4
(design failures, Modulator). The offsets at 0.3 and 0.9 V of common mode at fast, the
modulator's mismatch offset at fast and the offset goal with a 1 MOhm source stay open, each
with its three attempts in the design failures. Note that the power-down current at fast has
0.9 % left, and most of it is the sequencer's kit cells (the sequencer document).

CI ran for 20.1 minutes and 143.1 CPU-minutes, within the 30 minutes and 150 CPU-minutes it
should take. The channel bench's six transients cost most of it (about 13 minutes each at GAIN
low and 8 at GAIN high, run side by side), then the model's 93 runs, the supply bench and the
agreement bench. The signoff command starts the GAIN-high channel runs only after the jobs of
every locked row, so they end about 4 minutes after the others. The previous run (commit
701ea9d) took 33.0 minutes and 237.9 CPU-minutes, with about 20 and 16 minutes a channel
transient. The commits between the two leave the channel bench and the size of its netlists as
they were, and the cause of the difference has not been traced. The run of 86f8278, which changed
documents only, took 25.1 minutes and 179.1 CPU-minutes, over the 150 CPU-minutes.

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
