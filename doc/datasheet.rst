sicchop datasheet
=================

sicchop is one readout channel for a FET THz detector. It gives about 60 dB of DC gain on
microvolt signals (40 dB with GAIN high), wakes from power-down in well under 1 ms, and draws
about 41 uW at 1.2 V. The channel is a hard macro on IHP SG13G2 built from sg13_lv devices
only, for 1.08 to 1.32 V and -20 to 85 C.

Functions
---------

The modulator chops the detector voltage at the 200 kHz CLK rate into 4 pF input
capacitors. A Gm-C biquad near 200 kHz (about 42 dB, Q 0.4) and a multiple-feedback stage behind
source followers (about 23 dB, Q 0.6) amplify it. The demodulator, on the same clock, returns
it to DC, and a Sallen-Key low-pass (5.8 kHz at typical) removes the chopping residue. The
amplifier's own offset and 1/f noise land at the chop frequency and are filtered away. A
beta-multiplier bias feeds every block, and a sequencer releases the bias, resets the filters
and raises READY.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - analog in
     - detector, common mode near 0.6 V
   * - OUTP, OUTN
     - analog out
     - differential output at VCM, for 2 pF per side; pulled to VSS in power-down
   * - CLK
     - digital in
     - 200 kHz chop clock, 50 % duty. It must run whenever PD is low
   * - PD
     - digital in
     - power-down, active high, asynchronous. It must be high while VDD ramps
   * - GAIN
     - digital in
     - low selects 60 dB, high selects 40 dB
   * - READY
     - digital out
     - high once the output is valid after wake-up or a GAIN change

The output is positive for INP above INN. Note that the design does not check a stopped CLK
while PD is low, so CHOP then freezes and READY stays high.

Wake-up timing
--------------

EN is the inverse of PD with no clock, so the bias starts as soon as PD falls. Everything else
runs from CLK behind a two-cycle reset synchroniser. RST holds the filters for 16 cycles and
READY rises on the edge after the count reaches 160, so RST falls 18 CLK cycles and READY rises
162 cycles after PD falls (90 us and 810 us at 200 kHz). CHOP starts with the synchroniser's
output and runs through a clock gate. A change of GAIN drops READY at once. GAINQ takes the new
value on the third CLK edge after it, the count restarts one edge before that, and READY rises
again 163 cycles after the change (the sequencer document gives the detail).

.. list-table::
   :header-rows: 1

   * - Event, from PD falling
     - Time
     - Source
   * - EN high
     - at once
     - logic bench (RTL and routed netlist), CI
   * - Bias within 2 %
     - 3.1 / 3.6 / 2.3 us at tt / slow / fast
     - startup bench, schematic, CI
   * - RST low
     - 18 cycles (90 us)
     - logic bench, CI
   * - Output within 1 % of its plateau
     - 243 / 313 / 161 us at tt / slow / fast
     - channel bench, extracted core, CI
   * - READY high
     - 162 cycles (810 us)
     - logic bench, CI, and channel bench (805 us at tt)

The plot below is the channel bench at tt, the nominal run of ``make channel-mismatch`` (run
``channel-mismatch``, commit c23568d). PD is released at 20 us, the input is +50 uV until 1.1 ms
and -50 uV after it, as the bench had it then (it now steps at 0.9 ms), and the output is
differential.

.. image:: curve_wakeup.png
   :width: 70 %

Results
-------

The figures below come from transistors with the extracted core, unless the source says model or
schematic: the modulator and the biquad are simulated from their extracted layouts (with wiring
capacitance) and the other four blocks from their schematics with estimated wire loads. The
corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, high passives) and fast (ff, 1.32 V,
85 C, low passives). CI is the run of the whole CI on a clean clone of commit 4d06d9c, as given
in the README. A figure marked with a run name comes from that run of a make target outside CI
(see the last section).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Source and run
   * - DC gain, GAIN low (dB)
     - 61.6
     - 61.1
     - 58.9
     - 55 to 65
     - channel bench, CI
   * - Gain read at READY (dB)
     - 61.3
     - 61.1
     - 59.2
     - 55 to 65
     - channel bench, CI
   * - Residual input offset (uV)
     - -1.41
     - -0.14
     - 1.81
     - ±20 (stretch ±5)
     - channel bench, CI
   * - Residual input offset, GAIN high (uV)
     - -1.41
     - -0.14
     - 1.86
     - ±20
     - channel bench, CI
   * - Residual input offset under mismatch, 3 sigma of 30 samples (uV)
     - -6.77
     - -4.13
     - 9.04
     - ±20 (stretch ±5, goal ±10)
     - model bench, model on extracted block benches, CI
   * - Residual input offset under mismatch, GAIN high (uV)
     - -10.3
     - -9.45
     - 13.3
     - ±20
     - model bench, CI
   * - Input noise at 100 Hz (nV/rtHz), .noise estimate
     - 26.7
     - 29.1
     - 32.5
     - 40 (stretch 25)
     - noise bench, CI
   * - Input noise at 1.08 V and 85 C (nV/rtHz)
     -
     - 36.7
     - 33.4
     - 40
     - noise bench, CI
   * - Input noise, biquad gates settled on leakage (nV/rtHz)
     - 26.8
     -
     - 32.5
     - 40
     - noise_settled bench, CI
   * - Input noise at 1.08 V and 85 C, gates settled on leakage (nV/rtHz)
     -
     - 36.6
     - 33.4
     - 40
     - noise_settled bench, CI
   * - Settled biquad gates against VCM (mV)
     - +20.8
     -
     - +12.9
     -
     - noise_settled bench, CI
   * - Settled biquad gates against VCM at 1.08 V and 85 C (mV)
     -
     - -9.8
     - -1.1
     -
     - noise_settled bench, CI
   * - Active power at 1.2 V (uW)
     - 40.9
     -
     -
     - 60
     - supply bench, sequencer as kit cells, CI
   * - Power-down current (uA)
     - 0.142
     - 0.108
     - 0.991
     - 1
     - supply bench, sequencer as kit cells, CI
   * - Wake-up to 1 % of the output (us)
     - 238
     - 311
     - 197
     - 1000
     - channel bench, CI
   * - Output -3 dB bandwidth (kHz)
     - 5.39
     - 3.87
     - 8.04
     - at least 3
     - model bench, CI
   * - Model DC gain less transistor DC gain (dB)
     - +0.06
     - -0.03
     - +0.08
     - ±0.5
     - agreement bench (model against a transient of the channel core), CI
   * - Chop residue on the output, peak to peak (% of output), INN through 1 kOhm
     - 0.12
     - 0.05
     - 0.67
     - 1
     - channel bench, CI (over 1 % at fast with INN on a stiff reference)
   * - Low-pass -3 dB frequency (kHz)
     - 5.84
     - 4.15
     - 8.88
     - at least 3.6
     - lowpass bench, schematic, CI

An empty cell is a corner where that row does not run. The offset rows under mismatch run their
30 samples at tt, slow and fast, and the model reads the GAIN-high figures from the same runs. The noise is an estimate from ``.noise`` of the
chopped path held in each chop phase, folded over the odd harmonics of the chop clock, because
ngspice has no periodic noise analysis and its devices are silent in transient. It is referred
to the demodulated gain of that held chain, so noise and gain pass the same held load, and the
model, which carries both through the chopped load, agrees with it within 2 % at every corner
(model document, section Noise). The noise rows hold the biquad gates at VCM, as RST leaves
them. After RST only the modulator's pseudo-resistors hold those gates. Their n-wells sit on
VCM, so their junctions do not leak into the gates, and within seconds gm1's gate current moves
the gates to the settled level in the table. The settled rows take that level from a true operating
point with RST low and no hold. At -20 C the gates have no operating point without a hold, so
the slow corner runs them at 85 C only. The power-down current includes the
sequencer as routed kit cells (136, 107 and 856 nA of it at tt, slow and fast), so at fast it has
only 0.9 % left. The channel bench's detector model is a DC source behind 200 kOhm into INP,
1 pF across INP and INN, and INN driven from the 0.6 V reference through 1 kOhm, and every
channel bench figure is taken with it. The chop residue is the peak-to-peak output over the 30
chop periods before the input step, as a share of the plateau, with 50 uV in. With INN on a stiff
reference instead of the 1 kOhm, the residue is larger, and at fast it is over 1 %.

The model's figures at the three corners, from the same CI run (model bench, nominal devices),
are 61.62, 61.06 and 59.00 dB of DC gain, against 61.55, 61.10 and 58.92 dB from the agreement
bench's transient, and 26.5, 29.4 and 31.9 nV/rtHz of noise, within 2 % of the noise bench's.
The model document explains how it forms them.

As a check of the model on what it predicts, the channel bench ran once at tt on 10 fixed-seed
mismatch samples (run ``channel-mismatch``, commit c23568d, with the four-PMOS modulator,
``tools/channel_spread.py``). Its offset had a mean of -0.30 uV and a standard deviation of
0.44 uV, and its gain 61.76 dB with 0.46 dB. The model's 30 samples at tt in the CI run of
f1c7da1, on the same modulator, spread the offset with a mean of -0.78 uV and a standard
deviation of 1.27 uV (from its 3-sigma bounds of -4.58 and 3.03 uV). So the model predicted about
three times the spread that the transistors showed, which is on the safe side for the offset
row, but the cause of the difference has not been traced, and with 10 samples the transistors'
deviation is known only to about a quarter of itself. The transmission-gate modulator has not
been run under mismatch in the channel bench. In the CI run of 4d06d9c the model's 30 samples
at tt give a mean of -1.60 uV and a standard deviation of 1.72 uV (bounds -6.77 and 3.57 uV).

The blocks' own rows, from the same CI run, are below. The biquad and modulator figures come
from their extracted layouts, the stability of the biquad's common-mode loops from its schematic
with the drawn wiring loads, because the loop is broken inside the core, and the modulator and
baseband mismatch figures from the model's block benches. The other blocks are schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Biquad f0 (kHz), Q
     - 240, 0.41
     - 190, 0.40
     - 302, 0.43
     - Q at most 3
   * - Biquad gain (dB)
     - 41.6
     - 42.3
     - 40.8
     - 39.4 to 45.4 under mismatch
   * - Biquad inner node and gain under mismatch, 3 sigma of 30
     -
     - ±21.9 mV, 40.5 to 44.3 dB
     -
     - ±100 mV, 39.4 to 45.4 dB
   * - MFB Q
     - 0.54
     - 0.54
     - 0.53
     - at most 2
   * - MFB op-amp phase margin, GAIN low / high (deg)
     - 113 / 113
     - 116 / 117
     - 114 / 113
     - at least 45
   * - MFB common-mode phase margin, GAIN low / high (deg)
     - 76 / 69
     - 83 / 75
     - 72 / 66
     - at least 45
   * - Sallen-Key buffer phase margin (deg)
     - 80
     - 80
     - 82
     - at least 45
   * - Biquad common-mode phase margin (deg)
     - 67
     - 70
     - 65
     - at least 45
   * - Bias start-up from PD (us)
     - 3.1
     - 3.6
     - 2.3
     - at most 50
   * - Modulator offset into the 200 kOhm source (uV)
     - -1.48
     - -0.53
     - 1.73
     - ±5
   * - 400 kHz line at the biquad input (uV)
     - 0.46
     - 0.21
     - 1.07
     - at most 5
   * - Modulator offset under mismatch, 3 sigma of 30 (uV)
     - -6.68
     - -4.04
     - 8.98
     - ±8 (pending at fast)
   * - Baseband offset under mismatch, GAIN low / high, 3 sigma of 30 (uV)
     - -0.70 / -6.95
     - -0.84 / -8.30
     - -1.01 / -10.0
     - ±20
   * - Low-pass gain at 1.08 V and 85 C (dB)
     -
     - -0.25
     - -0.26
     - at least -0.5

Curves
------

Gain against frequency
~~~~~~~~~~~~~~~~~~~~~~

The channel's baseband response comes from the model (run ``sheet-transfer``, the datasheet's
``transfer`` bench at tt, slow and fast). The model solves the chopped path at the odd harmonics
of the chop clock moved by the baseband frequency, demodulates it and multiplies by the swept
low-pass response, all from its block benches on the extracted core. Its DC gain agrees with a
transient of the channel core within 0.1 dB at every corner (agreement bench, CI), whereas the
chain held in one chop phase reads up to 3.5 dB low, so we take the curve from the model. The
-3 dB point is set by the low-pass. The notch near 40 kHz at slow comes from the low-pass
response and lies far above the band.

.. image:: curve_gain.png
   :width: 70 %

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 10 Hz (dB)
     - -3 dB frequency (kHz)
   * - tt
     - 61.72
     - 5.38
   * - slow
     - 61.20
     - 3.86
   * - fast
     - 59.05
     - 8.02

Noise density
~~~~~~~~~~~~~

The input-referred noise density at tt comes from the noise bench's own deck and folding, run
with its baseband sweep widened to 1 Hz to 3.2 kHz (run ``sheet-noise``). The output noise of
the baseband path (demodulator and low-pass) is divided by the low-pass roll-off, so it is
referred to the signal gain at each frequency. The density is flat at 29.2 nV/rtHz from 20 Hz
up, the same as the noise bench's figure at 100 Hz. Below that the baseband path's own noise,
which is not chopped, raises it to 30.0 nV/rtHz at 1 Hz. Like every noise figure here, it is a
``.noise`` estimate without the source resistance, referred to the held chain's gain (60.7 dB
at tt, 1.1 dB below the model's chopped gain), whose held load lowers the noise at the MFB stage
by about as much.

.. image:: curve_noise.png
   :width: 70 %

Input range
-----------

The range and the detector figures come from a shortened transient of the channel core
(``datasheet/core_step.sp``). It holds the six cells and their wire loads, with EN, RST and
CHOP from kit buffers driven by ideal pulses with 2 ns edges, and the channel bench's detector
model. The supply ramps from zero over 10 us, EN rises at 20 us and RST falls 90 us later, as
the sequencer gives them. The input is +V until 400 us and -V from then to the end at 760 us,
and gain and offset come from the means of the two plateaus over their last 10 chop periods.
At 50 uV and tt it gives 61.66 dB and -0.55 uV, where the channel bench gives 61.66 dB and
-0.49 uV (CI), so the shorter plateaus move the offset by less than 0.1 uV.

The gain stays within 0.5 dB of its small-signal value up to 300 uV of input at tt (run
``sheet-range``), an output of about 360 mV differential. At 400 uV it is 0.9 dB down and at
500 uV 2.0 dB down, where the output plateau has reached only 480 mV.

.. list-table::
   :header-rows: 1

   * - Input (uV)
     - Gain (dB)
     - Offset (uV)
     - Output plateau at +V (mV)
   * - 50
     - 61.66
     - -0.55
     - 59.9
   * - 200
     - 61.73
     - -0.55
     - 243.5
   * - 300
     - 61.62
     - -0.48
     - 361.0
   * - 400
     - 60.75
     - -0.31
     - 435.9
   * - 500
     - 59.65
     - -0.17
     - 480.3

.. image:: curve_range.png
   :width: 70 %

Detector source and common mode
-------------------------------

The same bench, at 50 uV in, was run with other detector resistances (runs ``sheet-source``
and ``sheet-source-corners``) and other input common-mode levels (run ``sheet-common-mode``).
The common mode is the reference node's voltage, which INN follows and INP sits on. The
200 kOhm, 0.6 V point is the source sweep's run at each corner.

These runs were made on commit c0bd1f4, with the transmission-gate modulator and its first
clock section, and were not run again after the delay-matched clock section. On the modulator
bench that change moved the offset at 0.3 and 0.9 V by less than 5 uV at fast, where the gate
current sets it, and took the slow corner's charge term out of the 1 MOhm figure (11.9 to
-2.3 uV). The gain
(55 to 65 dB) and offset (at most 20 uV) rows hold from 50 kOhm to 1 MOhm at every corner run.
At 1 MOhm the gain falls by 1.0 dB at tt, 1.4 dB at slow and 0.8 dB at fast, as the modulator's
switched input resistance of several MOhm divides the source voltage. The offset grows with the
source to 16.3 uV at slow, which misses the 5 uV stretch figure. The 50 kOhm point was run at tt
only.

.. list-table:: Detector resistance, 0.6 V common mode
   :header-rows: 1

   * - Source (kOhm)
     - tt gain (dB), offset (uV)
     - slow
     - fast
   * - 50
     - 61.57, -0.32
     - not run
     - not run
   * - 200
     - 61.56, -1.04
     - 61.12, 2.48
     - 58.93, 2.76
   * - 1000
     - 60.53, -2.57
     - 59.71, 16.29
     - 58.14, 12.58

The gain holds from 0.3 to 0.9 V at every corner, and the offset row holds there at tt and slow.
At fast the offset misses 20 uV at both ends of the range (77.0 uV at 0.3 V, -45.2 uV at 0.9 V),
because the gate current of the one switch device that conducts there flows into the detector
source (design failures, section Modulator). The levels between were not run, so the range
that this datasheet gives for every row is 0.3 to 0.9 V at tt and slow, and 0.6 V at fast.

.. list-table:: Input common mode, 200 kOhm source
   :header-rows: 1

   * - Common mode (V)
     - tt gain (dB), offset (uV)
     - slow
     - fast
   * - 0.3
     - 61.56, 5.02
     - 61.12, -5.47
     - 58.97, 76.97
   * - 0.6
     - 61.56, -1.04
     - 61.12, 2.48
     - 58.93, 2.76
   * - 0.9
     - 61.56, -9.33
     - 61.12, 6.02
     - 58.95, -45.16

Layout
------

The modulator and the biquad are drawn in Magic, each by one script of kit device generators
and hand-placed wires (``make layout``). Their extracted netlists, with wiring capacitance and
each device's parallel fingers merged, take the place of the schematics in every bench of the
channel configuration. The other blocks stay schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Extracted wiring (fF)
     - Matching
   * - modulator
     - 15 338
     - 266
     - the transmission gates in an NMOS row and a PMOS row mirrored about the INP/INN axis,
       the input capacitors one checkerboard array of eight 25.5 um units, the two clock
       drivers side by side, and each input coupled alike to phase and chopb
   * - biquad
     - 50 641
     - 2 100
     - input pairs of gm1 to gm4 common-centroid with dummies, the degeneration pairs of gm2,
       gm3 and gm4 likewise, capacitors as arrays of one 5.68 um unit

.. image:: layout_modulator.png
   :width: 45 %

.. image:: layout_biquad.png
   :width: 45 %

Areas and wiring come from the blocks' own configurations in the CI run of commit 4d06d9c. The
pictures are drawn from the built GDS by ``make pictures``.

How the figures were made
-------------------------

The runs below are make targets outside CI. Each writes its folder under ``build/`` through
``signoff sim``, on the same corner headers and extracted core as CI. The source and
common-mode runs (``sheet-source``, ``sheet-source-corners``, ``sheet-common-mode``) were made on
commit c0bd1f4, with the transmission-gate modulator. The others (``channel-mismatch``,
``sheet-transfer``, ``sheet-noise``, ``sheet-range``) and the four curves drawn from them were
made on commit c23568d, with the earlier modulator of four PMOS switches, and were not run
again. The datasheet configuration
(``datasheet/sicchop.toml``) includes the project's configuration and adds the benches
``transfer``, ``noise_density`` and ``core_step``. ``make plots`` then draws the curves into
``doc/`` (``tools/datasheet_plots.py``) and prints the figures quoted here.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - What it runs
     - CPU time of one run
   * - ``channel-mismatch``
     - ``make channel-mismatch``
     - channel bench at tt, nominal (GAIN low and high) and 10 mismatch samples
     - 12 to 20 min, on a loaded machine
   * - ``sheet-transfer``
     - ``make datasheet-transfer``
     - the model's block benches and its baseband response, at tt, slow and fast
     - about 30 s a corner
   * - ``sheet-noise``
     - ``make datasheet-noise``
     - noise deck in both chop phases and the low-pass AC, at tt
     - 26 s
   * - ``sheet-range``
     - ``make datasheet-range``
     - channel core step at tt, 50 to 500 uV in
     - 5 to 7 min
   * - ``sheet-source``, ``sheet-source-corners``
     - ``make datasheet-source``
     - channel core step at 50 uV, 50 kOhm to 1 MOhm at tt, 200 kOhm and 1 MOhm at slow and fast
     - 5 to 7 min
   * - ``sheet-common-mode``
     - ``make datasheet-common-mode``
     - channel core step at 50 uV, 0.3 and 0.9 V common mode, tt, slow and fast
     - 5 to 7 min

Every run uses one ngspice thread, and the times are those of runs made while other jobs shared
the machine.
