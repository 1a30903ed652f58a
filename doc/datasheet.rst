sicchop datasheet
=================

sicchop is one readout channel for a FET THz detector. It gives about 60 dB of DC gain on
microvolt signals (40 dB with GAIN high), wakes from power-down in under 0.4 ms, and draws
40 uW at 1.2 V. The channel is a hard macro on IHP SG13G2 built from sg13_lv devices only.

Functions
---------

The modulator chops the detector voltage at the 200 kHz CLK rate into 4 pF input
capacitors. A Gm-C biquad at 200 kHz (about 42 dB, Q 0.5) and a multiple-feedback stage behind
source followers (about 23 dB, Q 0.6) amplify it. The demodulator, on the same clock, returns
it to DC, and a Sallen-Key low-pass (5.5 kHz at typical) removes the chopping residue. A
beta-multiplier bias feeds every block, and a sequencer releases the bias, resets the
filters and raises READY.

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
while PD is low; CHOP then freezes and READY stays high.

Wake-up timing
--------------

EN follows PD with no clock, so the bias starts as soon as PD falls. RST holds the filters for
18 CLK cycles after PD falls (two cycles of reset synchroniser, then 16). READY rises 162
cycles after PD falls (810 us at 200 kHz). A change of GAIN drops READY at once and restarts
the count of 160 cycles when the synchronised GAINQ takes the new value.

.. list-table::
   :header-rows: 1

   * - Event, from PD falling
     - Time
     - Source
   * - Bias within 2 % (startup bench)
     - 2.3 to 3.6 us
     - schematic, all corners
   * - RST released
     - 90 us
     - sequencer directed test
   * - Output within 1 % (channel bench)
     - 207 to 375 us
     - schematic, all corners
   * - READY
     - 810 us
     - sequencer directed test and channel bench (805 us at tt)

Layout
------

The modulator and the biquad are drawn in Magic, each by one script of kit device generators
and hand-placed wires (``make layout``). Their extracted netlists, with wiring capacitance,
take the place of the schematics in every bench of the channel configuration. The other blocks
stay schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Extracted wiring (fF)
     - Matching
   * - modulator
     - 11 728
     - 185
     - the four switches mirrored about the INP/INN axis with their clock straps alike, each
       input capacitor a 2 by 2 array of 25.5 um units
   * - biquad
     - 50 397
     - 2 083 (before gm3's degeneration pair was redrawn)
     - input pairs of gm1 to gm4 common-centroid with dummies, the degeneration pairs of gm2
       and gm4 likewise, capacitors as arrays of one 5.68 um unit

.. image:: layout_modulator.png
   :width: 45 %

.. image:: layout_biquad.png
   :width: 45 %

Areas come from the lvs check of the clean-clone CI run of commit b5bc9f8, wiring from the
blocks' own extraction runs. The pictures are drawn from the built GDS by ``make pictures``.

Figures
-------

The figures, with the bench and corner that gave each, are in the results table of the
README. They come from the schematic. The noise is an estimate from ``.noise`` and says so;
the power-down current leaves out the sequencer, which runs in d_cosim.
