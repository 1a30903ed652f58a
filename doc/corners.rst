Corners and crossings
=====================

CI holds every row at three corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, high passives)
and fast (ff, 1.32 V, 85 C, low passives). The specification's ranges also allow the crossings
below, where the process, the supply and the temperature pull against each other. We run each
block's short bench and the channel bench there once, outside CI, with

.. code-block:: sh

   make crossings JOBS=5

which calls ``signoff sim crossings/sicchop.toml`` on the benches startup, modulator, biquad,
mfb, stability, lowpass, baseband, noise, supply and channel at every crossing, without
mismatch, and writes ``build/crossings.log``. Every figure on this page comes from the
schematic (no layout was extracted in these runs).

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - slow_hot
     - ss
     - 1.08
     - 85
     - high
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - low
   * - fast_cold
     - ff
     - 1.32
     - -20
     - low
   * - tt_high_passives
     - tt
     - 1.2
     - 27
     - high
   * - tt_low_passives
     - tt
     - 1.2
     - 27
     - low
   * - sf
     - sf
     - 1.2
     - 27
     - typical
   * - fs
     - fs
     - 1.2
     - 27
     - typical

Two runs are recorded. The first ran every bench at every crossing on commit 60aaa16. It found
the low-pass buffer out of its range at 1.08 V and 85 C, which was mended (below). The second
ran the lowpass, noise and channel benches at slow_hot and fast_hot_low on the sources of commit 2cf91fd,
which holds that repair:

.. code-block:: sh

   make crossings JOBS=4 CROSSING_BENCHES="lowpass noise channel" CROSSINGS=slow_hot,fast_hot_low

The other benches and crossings were not run again after the repair. It changed only the
low-pass buffer's mirror, which the other benches do not hold, and the low-pass and channel
figures at the other five crossings come from the first run.

Channel
-------

Gain at READY and settled DC gain at GAIN low (limits 55 to 65 dB), offset (20 uV, stretch
5 uV), the chop residue on the output (1 %) and the wake-up time (1 ms).

.. list-table::
   :header-rows: 1

   * - Crossing
     - READY gain (dB)
     - DC gain (dB)
     - Offset (uV)
     - Residue (%)
     - Wake-up (us)
     - Run
   * - slow_hot
     - 58.84
     - 58.56
     - 1.62
     - 0.11
     - 210
     - second
   * - fast_hot_low
     - 58.75
     - 59.54
     - -4.34
     - 0.32
     - 164
     - second
   * - fast_cold
     - 60.27
     - 60.43
     - -0.93
     - 0.24
     - 202
     - first
   * - tt_high_passives
     - 60.90
     - 60.90
     - 0.00
     - 0.06
     - 291
     - first
   * - tt_low_passives
     - 60.80
     - 60.95
     - -0.87
     - 0.23
     - 171
     - first
   * - sf
     - 61.69
     - 61.95
     - -1.48
     - 0.09
     - 243
     - first
   * - fs
     - 61.89
     - 61.83
     - 0.33
     - 0.09
     - 212
     - first

With GAIN high the DC gain is 38.7 dB (slow_hot), 39.6 dB (fast_hot_low) and 40.5 to 42.0 dB
at the other crossings, and the offset stays within 1.7 and -4.4 uV. Before the repair the
first run gave 52.6 dB at slow_hot and 54.4 dB at fast_hot_low, outside the limits, and a
wake-up of 647 us at slow_hot.

Noise, power and bias
---------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Noise (nV/rtHz)
     - Active power (uW)
     - Power-down (uA)
     - Bias start-up (us)
     - Reference current (uA)
   * - slow_hot
     - **43.52**
     - 36.1
     - 0.004
     - 3.80
     - 0.50
   * - fast_hot_low
     - 32.58
     - 50.1
     - 0.094
     - 2.50
     - 0.66
   * - fast_cold
     - 26.98
     - 46.0
     - 0.020
     - 2.48
     - 0.49
   * - tt_high_passives
     - 32.15
     - 37.1
     - 0.006
     - 3.18
     - 0.45
   * - tt_low_passives
     - 29.69
     - 44.9
     - 0.006
     - 2.94
     - 0.55
   * - sf
     - 27.82
     - 40.0
     - 0.005
     - 2.98
     - 0.49
   * - fs
     - 29.51
     - 41.1
     - 0.011
     - 3.15
     - 0.49

The noise is an estimate from ``.noise`` of the chopped path held in each chop phase. It misses
the 40 nV/rtHz limit at slow_hot only. The power figures come from the supply bench of the
first run, the bias figures from the startup bench.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Biquad f0 (kHz), Q, gain (dB)
     - MFB f0 (kHz), Q, gain (dB)
     - Low-pass corner (kHz), gain (dB)
     - Modulator offset (uV)
   * - slow_hot
     - 145.8, 0.518, 41.45
     - 169.3, 0.525, 21.47
     - 4.94, -0.25
     - 0.42
   * - fast_hot_low
     - 236.2, 0.518, 40.46
     - 250.0, 0.516, 21.34
     - 8.46, -0.26
     - -4.21
   * - fast_cold
     - 271.5, 0.508, 41.65
     - 263.8, 0.551, 22.37
     - 7.27, -0.14
     - -0.70
   * - tt_high_passives
     - 166.8, 0.509, 41.81
     - 176.3, 0.548, 22.20
     - 4.54, -0.19
     - -0.50
   * - tt_low_passives
     - 238.9, 0.516, 41.72
     - 254.1, 0.530, 21.68
     - 7.41, -0.28
     - -0.60
   * - sf
     - 200.2, 0.513, 41.72
     - 209.3, 0.540, 21.93
     - 5.80, -0.17
     - -1.50
   * - fs
     - 196.5, 0.512, 41.77
     - 210.9, 0.543, 22.06
     - 4.78, -0.62
     - 0.16

The low-pass figures at slow_hot and fast_hot_low are from the second run. The first run gave
1.16 kHz and -7.85 dB at slow_hot, and 2.21 kHz and -6.54 dB at fast_hot_low.

Phase margins (limit 45 degrees) from the stability bench of the first run, worst over the seven
crossings: MFB differential 111.1, MFB common mode 72.2, low-pass buffer 78.0, biquad CMFB 59.3,
and at GAIN high MFB differential 110.2 and common mode 66.1 degrees, all at fast_cold or
tt_high_passives. The buffer's margin after the repair was run at tt, slow and fast only
(79.7 to 81.7 degrees).

Detector common mode
--------------------

The detector's reference may sit anywhere from 0.3 to 0.9 V. The channel bench was run with the
reference at both ends at slow and fast, on the extracted modulator (transmission gates) and
biquad of commit c0bd1f4, with ``make crossings-common-mode`` (run ``crossings-common-mode``,
GAIN low; the same target also runs GAIN high, which gave 41.33 dB with -12.6 uV at 0.3 V and
41.33 dB with 9.94 uV at 0.9 V at slow, while the two GAIN-high runs at fast were stopped
before they ended, to free the machine, and gave no figures).

.. list-table:: Channel bench, 50 uV in, GAIN low
   :header-rows: 1

   * - Corner, common mode
     - Gain at READY (dB)
     - DC gain (dB)
     - Offset (uV)
     - Wake-up (us)
     - Residue (%)
   * - slow, 0.3 V
     - 58.58
     - 61.11
     - -12.6
     - 308
     - 0.19
   * - slow, 0.9 V
     - 62.68
     - 61.11
     - 9.96
     - 313
     - 0.13
   * - fast, 0.3 V
     - 67.07
     - 58.97
     - 77.1
     - 182
     - 0.81
   * - fast, 0.9 V
     - no figure
     - no figure
     - no figure
     - no figure
     - 17.3

The four-PMOS modulator inverted the output at 0.3 V at slow. The transmission gates work
there, and at slow every row holds at both ends. At fast the gate current of the one device
type that conducts at either end of the range flows into the 200 kOhm source, which gives
77 uV at 0.3 V. At 0.9 V it is about -45 uV (the datasheet's core step run), so the -50 uV
plateau is nearly cancelled, the output does not settle within 1 % of its small final value,
and the bench gives no figures. Both failures are recorded in the design failures document
(section Modulator), with three attempts on the modulator rows that hold the case.

What failed
-----------

Low-pass buffer at 1.08 V and 85 C
   The buffer's pair had 23 mV of drain voltage left, because its tail rises as the threshold
   falls with temperature while the long 12u/48u mirror needed 0.66 V of Vsg. The mirror is now
   32u/32u. The row ``lowpass_gain_hot_low`` (at least -0.5 dB at 1.08 V and 85 C, at the slow
   and fast process corners) keeps the case in CI.

Noise at slow_hot
   43.5 nV/rtHz against 40. Thermal noise grows with the absolute temperature, and from the
   slow corner (-20 C, 34.9 nV/rtHz) to 85 C it rises by 25 %. A ``.noise`` run of chop phase a
   between 150 and 250 kHz at slow_hot splits the input noise power as follows: the two
   modulator switches that conduct in that phase 27 %, the biquad's fold current sources
   (12u/4u) 25 %, gm1's input pair 22 %, the fold's CMFB devices 8 % and gm1's enable switches
   5 %. The row ``noise_hot_low`` keeps the case in CI. The repair, a smaller tank capacitor
   with a common-mode lead on the tank, is described with the two attempts before it in the
   design failures document (section "Noise at 1.08 V and 85 C"). On the extracted core the
   ``noise`` bench now reads 39.4 nV/rtHz at slow_hot; the figure above is from before it.
