Design failures
========

Each entry is a failure met while designing, with its cause and the fix that now stands.
Figures come from the block's own bench at the corner named.

Bias
----

Start-up stuck on
   The start-up node's pull-up (w = 0.15 um, l = 20 um, about 0.3 uA) was stronger than the
   transistor that releases it, so the start-up device stayed on and each output gave
   1.67 uA. The pull-up was lengthened to l = 100 um (about 60 nA) and the release device
   sized like the core diode. A release device of l = 0.5 um still failed at slow.

Leakage of 210 nA at fast with EN low
   The power-down switch held the PMOS gates at VDD, but the wide NMOS of the core
   (Vgs = 0) still conducted through the rppd resistor, and no PMOS was off in that path.
   A series PMOS driven by the inverted enable now sits between the mirror gate and that
   NMOS, and the start-up device moved to that node. Leakage fell to 10 nA.

Biquad
------

Biquad gain and centre scattered under mismatch at slow
   In 30 mismatch samples at slow the biquad's centre ranged from 55 to 397 kHz and its gain
   from 35 to 57 dB, and one sample sat with its tank outputs 126 mV apart at DC. The tank's
   DC offset is the inner-node loads' current mismatch divided by the small gm3 (about
   0.2 uS). The loads were 0.5/1 um PMOS in weak inversion, each 0.125 uA, so 10 % current
   mismatch per device gave about 100 mV of tank offset at one sigma, which drove the heavily
   degenerated gm2 and gm3 out of their linear range. Samples with the loads' mismatch alone
   gave a tank sigma of 102 mV, with gm3's alone 10 mV. Each load is now split into a long
   fixed PMOS from VBP (0.75/16 um, 94 nA) and a small common-mode controlled part (0.5/4 um,
   31 nA). The tank sigma fell to 11 mV, the gain sigma to 0.65 dB and the centre sigma to
   5 %. Longer gm3 tails were tried as well and made the operating point fail in 5 of 30
   samples, so they were left as they are.

Low-pass
--------

Buffer gain of about 36
   In a follower the NMOS pair's drain-source voltage equals its gate-source voltage
   (0.24 V), and the long NMOS of this kit has an Early voltage of only about 2 V there,
   even at l = 10 um. A self-cascoded pair gained almost nothing. The simple op-amp was kept,
   and the filter's DC gain is -0.24 dB (within 0.03 dB of that at every corner).

Corner at 4.3 kHz instead of 5.5 kHz
   The rhigh resistor measured 5.59 MOhm against 5.1 MOhm calculated, and the pair's input
   capacitance and finite gain lowered Q. The section was retuned by AC to R = 4.8 MOhm and
   C1/C2 = 8.7/3.5 pF.

Buffer offset of 1.2 mV at 3 sigma
   Most of it came from the small PMOS load (w = 2 um, l = 8 um). Larger loads and a larger
   pair brought it to 0.84 mV at 3 sigma per buffer (30 samples at tt), and the phase margin
   fell from 81 to 69 degrees.

Buffer offset of 1.3 mV differential at 3 sigma
   The buffers follow the demodulator, so their offset is not chopped, and at GAIN high it
   reaches the input divided by only 40 dB (about 13 uV). The NMOS pair's threshold mismatch
   (3.9 mV um in the kit's model, 320 um2 per device) made 0.30 mV of the 0.32 mV sigma per
   buffer. The pair is now 160u/30u (4800 um2) and the mirror 12u/48u, which gives 0.39 mV
   differential at 3 sigma in a DC run of 30 samples at tt (0.36 mV at slow).

Corner at 2.6 kHz with the large pair
   In weak inversion the pair's gate loads B with 5.5 pF (5.4 to 5.7 pF over the corners),
   more than the old C2. C2 was dropped, so the gate is now the filter's C2, and the network was
   retuned with shorter resistors.

Chop residue of 1.3 to 2.1 % on the output
   Above the corner the current through R1 flows through C1 into the buffer's output, whose
   impedance is about 1/gm of the pair, so the filter gave only -38 dB at 400 kHz (-36 dB at
   fast) against an ideal -74 dB. A first-order pole of 2.4 MOhm and 4 pF now sits ahead of R1,
   and the low-pass alone gave -58 dB at 400 kHz at tt and -50 dB at fast. The channel then
   still showed 0.77 % at fast, because above the buffer's loop bandwidth (about 140 kHz) the
   output is held only by its load, and C1 divides against that. C3 (10 pF) on each output
   brought the low-pass to -57 dB at 400 kHz at fast, left the corner where it was and raised
   the buffer's phase margin from 71 to 80 degrees.

Input pole of 4.8 MOhm limited the corner to 4 kHz
   R0 drives the 5.5 pF gate load through R1 and R2 at low frequency, so a 4.8 MOhm R0 (the
   old R1, to keep the MFB stage's load) left no way to reach 5.5 kHz. R0 is 2.4 MOhm, with
   R1 = R2 = 1.5 MOhm and C1 = 14 pF. The MFB stage's gain falls by 0.4 to 0.8 dB on the
   lower load (0.58 dB at tt), and its centre stays within 2 kHz.

Buffer out of its range at 1.08 V and 85 C
   The crossings run gave a low-pass DC gain of -7.9 dB at ss, 1.08 V, 85 C and -6.5 dB at
   ff, 1.08 V, 85 C, and a corner of 1.2 kHz, which took the channel gain down to 52.6 and
   54.4 dB. With the input at VCM (0.55 V) the pair's tail rose to 0.39 V as its threshold fell
   with temperature, while the 12u/48u mirror, in strong inversion, needed 0.66 V of Vsg. The
   pair was left with 23 mV of drain voltage. The mirror is now 32u/32u (Vsg 0.51 V there,
   0.14 V left for the pair), and the gain at both crossings is -0.25 dB with the corner at
   5.0 and 8.5 kHz. The row lowpass_gain_hot_low keeps the case in CI.

Demodulator
-----------

The baseband bench below has since been replaced by the model's back bench (the model document,
section "Inputs"), which runs with a 20 ns maximum step and keeps the 30 fF CHOP load.

Time step too small in the baseband bench
   With a maximum step of 1 us, 5 of 60 mismatch samples at tt (and some at slow and fast)
   stopped with a time step too small on a node of the kit buffers that drive CHOP and GAIN,
   mostly at 135 us. A maximum step of 200 ns runs them all. The CHOP line also carries its
   30 fF wire load now.

No operating point for the held chain under mismatch
   The baseband bench takes the demodulated gain from the whole chain held in each chop
   phase. Under mismatch at slow its operating point was not found at GAIN high, and one
   sample at GAIN low gave a negative gain. The held chain now runs on nominal devices at
   the same corner and gain; mismatch moves that gain by about 0.3 dB.

No operating point for the held chain at slow with the extracted core
   Once the modulator and the biquad ran extracted, the held chain found no operating point
   at slow in any mismatch sample, at both gains (gmin and source stepping and the transient
   fallback all failed). Its floating nodes were held to VCM through 100 GOhm. They are now
   held through 10 GOhm, as in the noise bench, and both chop phases converge there.

MFB stage
---------

Centre at 155 kHz with 26 degrees of lag
   The op-amp's finite GBW and the resistive load of the next stage mattered far more than
   the plan assumed. R1, Ca and Cb are now predistorted with the real load in place.

Output common mode 47 mV high
   The PMOS reference mirror sat at a high drain voltage and carried 44 % too much current.
   It is now cascoded, with its gate on VCM.

Leakage of 105 nA at fast with EN low
   PMOS gate pull-ups fed leaky NMOS mirrors, and a 0.13 um supply switch leaked. One
   0.5 um PMOS header with no pull-ups now gives 20 nA.

Centre moved to 246 kHz on the real load
   The stage had been tuned on a 2 MOhm and 0.5 pF stand-in for the low-pass. It was
   retuned with the demodulator and low-pass cells as its load.

Fold sources at the edge of saturation at slow
   With the bias cell's 0.36 uA at slow in place of the ideal 0.5 uA, the op-amp's PMOS fold
   sources sat at VSD = 98 mV, about their saturation voltage, and the NMOS sinks at 132 mV.
   Both come from the bias current across the 0.6 MOhm replica resistors, which fall with
   the current. The resistors are now 0.9 MOhm, which leaves 139 mV and 186 mV at slow
   (operating point of the mfb cell with its bias cell at ss, 1.08 V, -20 C).

Modulator
---------

Noise of 59.9 nV/rtHz at slow
   A 2u/0.13u complementary pair read 27 kOhm at ss, 1.08 V, -20 C, not the 4.5 kOhm of its
   note. The short NMOS barely turns on there (its threshold rises at short length), and the
   PMOS, with its well at VDD, suffers the body effect. With 20u/0.5u switches put in for a
   test, the noise bench read 29.3 nV/rtHz at slow, which confirmed the cause. The switches are
   now four PMOS of 4u/0.15u whose n-well sits on INN, so they see no body effect: 4.7 kOhm at
   slow, 36.3 nV/rtHz.
   These PMOS switches have since been replaced by transmission gates (below).

Offset of 10.8 uV at fast, from leakage rather than charge
   The modulator bench with the clock stopped read 10.5 uV at fast against 9.7 uV chopped, so
   the switch charge gave less than 1 uV. The rest was DC leakage into INP and its 200 kOhm:
   gate tunnelling of the NMOS switch that is on (gate at VDD, channel at 0.6 V) and the PMOS
   drain junctions, reverse biased to a well at VDD. The NMOS switches were dropped and the
   PMOS well moved to INN, where the junctions sit at zero bias and the well's own leakage
   goes into the stiff reference. The PMOS gate tunnelling that remains gave -6.4 uV at fast
   with 6u switches (clock stopped, gate drift taken out), which scales to about -4 uV at 4u.
   The transmission gates brought the NMOS back, with its gate current balanced against the
   PMOS's at 0.6 V (below).

Dummy switches moved the offset by 250 uV
   Half-size dummies on XP and XN, clocked in antiphase, shifted the fast and slow offset by
   250 to 300 uV, for NMOS and PMOS alike, with a sign set by the phase they were clocked on.
   Because X is tied to INP in one phase and to INN in the other, a dummy there carries its
   whole gate charge from one input to the other every period. A dummy on an input node
   returns its charge within each period, so it cannot cancel a DC current either. The design
   has no dummies. The charge of the four equal switches cancels at each input. With 6u
   switches the chopped figure less the stopped one was under 1 uV at every corner.

Mismatch offset of 14 uV with an NMOS beside each PMOS
   A 2u/0.13u NMOS in parallel with each PMOS cut the nominal fast offset, but 10 mismatch
   samples at tt gave a sigma of 4.6 uV, against 0.7 uV for the PMOS alone. The short NMOS
   carries a large channel charge with a large threshold spread. With 6u PMOS alone, the fast
   corner still gave 2.4 uV sigma (3 sigma at -10.4 uV with the mean) over 30 samples, so the
   switches were narrowed to 4u.
   The transmission gates that replaced them use a 0.2 um NMOS, whose threshold spread is
   smaller than the 0.13 um device's.

Gate drift read as offset
   The first bench released RST while VCM was still rising, so for one chop period the charge
   through the 4 pF capacitors gave 100 uV, and a 20-period average read 5 uV at tt. EN is now
   high from the operating point, RST falls at 60 us, and the average starts two periods later.
   At fast the biquad gates still rise by about 1.4 V/s, because the pseudo-resistors take
   milliseconds to carry gm1's gate current. The drift is common to both gates and dies out.
   It was 4 V/s while the pseudo-resistors' wells sat on VDD, and moving them to VCM (section
   Noise at 1.08 V and 85 C) took the fast figure from 2.36 to 1.73 uV.

No operating point for the modulator bench at slow
   At slow 26 of the 31 runs of the modulator bench took ngspice's transient fallback, since
   the biquad gates and the pseudo-resistor midpoints float there as in the noise deck. The
   bench now takes the same 10 GOhm holds, and every run at slow found a true operating point
   (nominal 0.19 uV, 3 sigma 2.2 uV over 30 samples).

Transmission gate of 10.8 kOhm at 0.55 V
   The specification names a complementary modulator, and the PMOS switches failed below 0.6 V
   (9.5 MOhm at 0.3 V at slow). A first transmission gate of a 4u/0.15u NMOS and a 4u/0.15u PMOS,
   with the n-wells at VDD, read 10.8 kOhm at 0.55 V at ss, 1.08 V, -20 C in a DC sweep of one
   gate. Near the middle of the range both devices are weak: the short NMOS has the higher
   threshold, and the PMOS loses drive to the body effect. The NMOS is now
   0.2 um long, and each PMOS n-well sits on its own input.

Leakage of 280 pA at 0.6 V with the PMOS wells at VDD
   Sized for 4 kOhm at slow with the wells at VDD, the transmission gates leaked 280 to
   330 pA into INP at ff, 1.32 V, 85 C in a DC deck of the four gates, about 60 uV into the
   200 kOhm source. Both large terms flow into the input: the on-NMOS's gate tunnelling and
   the PMOS drain and source junctions, reverse biased to VDD. The only term out of the node,
   the on-PMOS's gate current, is far smaller. With each PMOS well on its own input (the two
   INP-side PMOS share one well, the two INN-side PMOS another), the junctions sit at zero
   bias, and the on-PMOS's gate current cancels the on-NMOS's at 0.6 V. The same deck then
   reads -0.3 pA at fast and -8.7 pA at tt for 2u/0.2u NMOS and 8u/0.2u PMOS. Each input now
   carries one well, so INP and INN load alike. The well's own junction to the substrate is not
   in the device model.

Offset of 74 uV at 0.3 V and -49 uV at 0.9 V at fast
   The schematic modulator bench (200 kOhm) gave 74.0 uV at 0.3 V and -48.6 uV at 0.9 V at fast,
   against 0.8 uV at 0.6 V. At the ends of the range one device type carries the switch with
   its full gate drive, and its gate current flows into the detector source (the NMOS's in,
   the PMOS's out), while the other type is off and gives nothing to cancel it. The DC deck
   shows the same currents (390 pA at 0.3 V, -270 pA at 0.9 V). Resizing cannot close the
   gap. An NMOS must carry the switch alone up to 0.45 V at slow, which for 4.5 kOhm takes
   at least 1.7u at 0.2 um, and that device draws about 290 pA at 0.3 V at fast, ten times the
   25 pA that 5 uV in 200 kOhm allows. The rows at 0.3 and 0.9 V stay open.

Offset of 11.9 uV at slow with a 1 MOhm source
   At 0.6 V the schematic bench read 2.35 uV at slow with 200 kOhm and 11.9 uV with 1 MOhm,
   where leakage is negligible, so the term is switch charge. At 0.3 V (NMOS only) the charge
   term at slow is -6.5 uV and at 0.9 V (PMOS only) +5.6 uV. The phase line is the chopb line
   inverted, so it switches one inverter delay later. For the NMOS pair, one CHOP edge breaks
   before it makes and the other makes before it breaks, and the PMOS pair does the reverse.
   The two edges then leave unequal charge at the input. Resizing the two clock inverters
   moved the terms but cancelled neither end (slow, 200 kOhm, at 0.3, 0.6 and 0.9 V):

   ========================================  =======  =======  =======
   MCHP, MCHN / MPHP, MPHN                   0.3 V    0.6 V    0.9 V
   ========================================  =======  =======  =======
   2u, 1u / 4u, 2u (the design)              -6.5     2.35     5.6
   1u/0.3u, 1u/0.6u / 8u, 4u                 -15.9    3.1      -0.6
   2u, 1u / 2u, 1u                           -8.4     2.7      9.9
   4u, 2u / 2u, 1u                           -6.3     1.5      7.5
   ========================================  =======  =======  =======

   The inverters stay as they were. The NMOS term keeps its sign in every case, so edges of
   equal timing on both lines would need a clock generator of its own.
   That generator now stands (chop residue note below). With it the schematic bench reads
   -7.8 uV at tt, -2.5 uV at slow and 6.5 uV at fast with 1 MOhm. The slow term is gone, and
   what remains at tt and fast scales with the source resistance like the leakage.

Mismatch offset of 14 uV at fast with the transmission gates
   The model bench gave a modulator offset of 2.0 uV mean and 4.0 uV sigma over 30 samples at
   fast on the schematic (3 sigma at 14.0 uV against 8 uV), and the spread is in the spike
   charge, not the leakage. Halving the NMOS width left the sigma at 3.8 uV, and halving the
   PMOS width cut it to 2.5 uV, so the 8u/0.2u PMOS charge sets it. A PMOS small enough for
   8 uV breaks the 4.5 kOhm budget at slow, so the row stays open. The same run gives 12.0 uV
   at tt and 8.68 uV at slow.

Chop residue of 1.59 % at fast with the transmission gates
   The CI run of c0bd1f4 read a residue of 1.59 % at fast against the 1 % row (0.34 % at tt,
   0.09 % at slow, and 0.35 % at fast with the PMOS switches). It is a 200 kHz ripple of
   0.74 mV peak to peak on the output. A 300 us run of the channel core at fast with its inner
   nodes saved showed 40.8 mV at 400 kHz on the MFB output beside 80.6 mV of signal at
   200 kHz. The demodulator turns that 400 kHz line into 200 kHz, and the low-pass keeps
   0.5 % of it. The line starts at the detector node. Since phase was chopb inverted, each
   switch of a twin pair moved one inverter delay after its twin, and every edge left a net
   charge on the 200 kOhm node, of opposite sign on the two edges. Chopped, those kicks are a
   400 kHz line at the biquad input (8.26 uV on the modulator bench at fast), and the biquad,
   centred at 281 kHz there, passes it.
   The clock section now has two paths from CHOP of equal delay: two inverters to phase, and a
   pass gate that is always on, then an inverter, to chopb. The drivers are alike and carry
   equal loads. With behavioural clocks of identical edges the line fell to 0.10 uV at fast,
   so the timing was the whole cause. The sizes of the pass gate and of the first inverter set
   the match (schematic modulator bench, 400 kHz line at the biquad input in uV):

   ==============================================  =======  =======  =======
   pass gate N/P, first inverter P/N (um)          tt       slow     fast
   ==============================================  =======  =======  =======
   one inverter on each line, chopb first          5.88     5.06     8.26
   0.15/0.3, 1/0.5                                 0.60     0.79     0.32
   0.2/0.4, 1.5/0.75                               0.92     1.31
   0.4/0.8, 2/1                                    0.43     0.60     0.25
   0.5/1, 2/1 (the design)                         0.32     0.40     0.56
   0.5/1, 2.5/1.25                                 0.40     0.53     0.31
   0.75/1.5, 3/1.5                                 0.34     0.39     0.68
   ==============================================  =======  =======  =======

   The channel at fast with the schematic modulator then read a residue of 0.67 %, 59.07 dB and
   1.97 uV. The drawing first coupled the inputs more to phase than to chopb (layout note "400 kHz
   line from unequal coupling", below), and once that was matched the CI run of 701ea9d read
   0.12, 0.05 and 0.65 % at tt, slow and fast on the extracted modulator. The same generator took the slow charge term out of the 1 MOhm figure (above) and
   cut the modulator's mismatch offset at fast from 14.0 to 10.4 uV at 3 sigma (model bench,
   30 samples). With behavioural clocks the same samples gave 10.1 uV, so the clock path's own
   mismatch adds little and the rest is the switches'.

Three attempts on each open modulator row
   The rows below stay in ``signoff/pending``. Each attempt ran the modulator bench (or the
   model bench for the mismatch row, 30 samples) on the schematic modulator with the biquad
   extracted, at fast unless named. The gate currents at fast and the switch charge pull
   against each other, so every size that helps one row breaks another.

   ``modulator_offset_cm_low`` (0.3 V) and ``modulator_offset_cm_high`` (0.9 V):

   1. PMOS wells at VDD, 4 kOhm at slow: 280 to 330 pA into INP already at 0.6 V (DC deck of
      the four gates), about 60 uV.
   2. Wells on their own inputs, 2u/0.2u NMOS and 8u/0.2u PMOS (the design): 74.0 uV at 0.3 V
      and -48.6 uV at 0.9 V.
   3. NMOS halved to 1u/0.2u: 40.6 uV at 0.3 V, and -12.1 uV at 0.6 V with a 1 MOhm source.
      PMOS halved to 4u/0.2u instead: -24.3 uV at 0.9 V, but 5.4 uV at 0.6 V, which breaks
      ``modulator_offset``, because the gate currents no longer cancel there.

   ``modulator_offset_mismatch`` (8 uV at 3 sigma):

   1. The first clock section: 14.0 uV at fast (12.0 at tt, 8.68 at slow).
   2. NMOS halved: sigma 3.8 uV against 4.0.
   3. PMOS halved: 13.6 uV (sigma 2.56 uV about a mean of 5.9 uV, since the gate currents no
      longer cancel at fast).

   The delay-matched clock section that followed gives 10.4 uV at fast, and 10.1 uV with
   behavioural clocks, so the switches' own charge spread is what is left.

   The goal of 5 uV with a 1 MOhm source: 11.9 uV at slow with the first clock section, three
   other clock inverter sizings in the table above, and 24.3 uV (PMOS halved) or -12.1 uV
   (NMOS halved) at fast. The delay-matched clock section brings slow to -2.5 uV, but leaves
   -7.8 uV at tt and 6.5 uV at fast. A gate drive that follows the detector's level (so that
   the conducting device's gate current falls at the ends of the range) would serve these and
   the rows at 0.3 and 0.9 V. It is not built.

Testbenches
-----------

Start time read from a reference that never started
   With the bias core switch on the wrong enable phase, the reference current stayed at
   5 pA, which also "settles" within 2 %, so the startup bench reported a start time of
   2 us. The bench now gives no start time when the final current is under 0.1 uA, so the
   ``bias_startup`` row fails for a dead reference.

No operating point for the noise deck at slow
   The held-phase deck of the whole chain found no DC solution at ss, 1.08 V, -20 C: Newton,
   gmin and source stepping failed, and a solution accepted from source stepping put VCM
   50 mV low. The biquad gates and the midpoints of the modulator's pseudo-resistors are held
   only by devices that conduct less than gmin there, so their DC level is undefined. The deck
   now ties those four nodes to VCM through noiseless 10 GOhm resistors, which settle them
   where reset leaves them in the chip (1 TOhm was not enough, and 100 GOhm failed in two of
   thirty mismatch samples of the biquad bench). The typical figure moved from
   28.8 to 28.6 nV/rtHz. The bench also fails on ngspice's transient fallback now.

Block benches on ideal bias
   The biquad, mfb and stability benches took 0.5 uA from ideal sources and VCM from an
   ideal half-supply, while the bias cell gives 0.36 uA at slow and 0.70 uA at fast, so their
   centre frequencies and margins described a chip that does not exist (biquad centre 209 kHz
   in the bench at slow against 155 kHz on the bias cell). Every block bench now takes its
   currents and VCM from a bias cell of its own.

Biquad bench on a transient operating point
   At slow the biquad bench's operating point came from ngspice's transient fallback, which
   left the gates 43 mV above VCM. It had the same floating gate nodes as the noise deck and
   takes the same holds. Every deck bench now runs ``measure.operating_point`` after
   it, which fails the run on any fallback.

Inner-node offset moved with the netlist order
   When the biquad cells were first drawn by hand, the biquad bench read an inner-node offset
   (``inner_dc_mv``) of -0.37 mV instead of 0.15 mV at tt, although netgen matched the new and
   old netlists device for device. Only the order of the instances had changed. The old biquad
   netlist with the reordered MFB netlist still read -0.37 mV, and both old netlists gave
   0.15 mV again, so the figure sits at the solver's resolution on that node. The drawn sheets
   now list their devices in the old order, and the startup, biquad, MFB and stability benches
   give their old figures exactly. The inner-node offset should be read as "under 1 mV", not to
   its last digit.

Repeated time points in the channel waveform
   One CI run of the channel bench at fast with GAIN high was rejected with "time does not
   rise". wrdata prints time to about ten digits, and ngspice's steps near a clock edge can be
   closer than that, so a few rows carried the same time. The reader now keeps the last of
   such rows and still fails where time runs backwards.

Model noise about 1 dB low
   The model passed the biquad's noise through the MFB stage on its held load, but referred it
   to the gain on the chopped load, which the held load does not lower. It gave 25.6 nV/rtHz at
   tt against 29.2 from the noise bench (both benches at tt, nominal devices, commit cf7f406).
   The noise now passes the chopped load as the signal does (model document, section Noise). A known-answer test with a load
   that halves the held gain fails if the two loads are mixed.

Modulator time constant of a few nanoseconds
   The model took each edge's time constant as the spike's area over its peak, but the peak is
   the clock feedthrough lobe (about 1 mV for about 1 ns), while the charge drains through the
   source over about 300 ns, sometimes with the other sign. It printed 2.65 ns at tt and
   -2.65 ns at fast (model bench, nominal devices, commit cf7f406), and its offset was in effect
   the node's measured mean. The slow decay is now
   fitted with one time constant for the node, which must lie between 100 ns and 1 us, and the
   offset is formed from its charge (model document, section Offset).


Biquad layout
-------------

Implant rules broken with the gate contact on one end only
   With ``topc 1 botc 0`` the kit's MOS generator puts its guard ring 0.25 um from the
   diffusion, and the kit's deck flagged 304 cases of pSD.i and pSD.j (0.30 um from the gate).
   The devices now keep the generator's default gate contacts at both ends.

Metal1 spacing to the row rails
   A 0.38 um metal1 rail over the rings' bottom edge counts as a wide line, so M1.e asks
   0.22 um to the lowest gate contact, which the generator keeps at 0.21 um. The rails are now
   0.28 um wide.

Small metal1 on 0.3 um devices
   The 0.3 um wide devices have source and drain metal1 under the 0.09 um2 minimum (M1.d).
   The script adds a 0.5 by 0.21 um metal1 pad on each of those contacts.

Shared guard rings
   Abutting the devices so that neighbours share one ring side put two contact arrays on top
   of each other, which the kit's deck read as contact bars (CntB.a1, CntB.b, CntB.h1). Rings
   now stand 0.6 um apart.

Capacitor arrays with one row
   The capacitor generator joins the units of a column and gives the array tabs only when it
   has two rows or more, so the one-row arrays came out as separate units and LVS counted 17
   capacitors for 5. TopMetal1 stubs drawn by the script now join every column, kept 1.64 um
   from the units (TM1.b).

Capacitor unit sized on the generator's perimeter term
   The first unit (6.13 um) was sized with the generator's 0.19 fF/um perimeter term, while
   the model uses 0.04 fF/um, so the arrays came out 4 to 6 % small and the schematic's
   centre frequency rose from 198 to 205 kHz at tt. The unit is now 5.68 um, from the model's
   figures, and C3 is 44 of them.

Tank wiring on the extraction
   The first extraction put 270 fF of wiring on each tank node (C1 is 0.3 pF), from long
   tracks to the spines and supply tracks beside the gate tracks, and the centre fell from 205
   to 144 kHz at tt with Q at 0.69. Supply contacts now strap down to the row rails, tracks
   are 1 um apart, the tank, fold and inner nets take the lowest tracks and the spines next
   to the devices, and the gate tracks of each pair sit away from its drain tracks. That left
   about 110 and 130 fF on OUTP and OUTN, so C1 and C2 are now four units and CP1 and CP2 in
   the schematic carry the drawn wiring.

Operating point of one mismatch sample at slow on the extraction
   With the extracted biquad, sample 3 of the 30 mismatch samples at slow ends with no
   operating point (every node NaN after gmin and source stepping), while all 30 pass on the
   schematic. Every run of the biquad bench at slow already needs gmin stepping, and the
   extra matrix entries of the wiring capacitors, which carry nothing at DC, are enough to
   tip this sample: without them, or with ``rshunt=1e12``, it converges (42.3 dB). That shunt
   was then tried in the bench and made the nominal run at slow fail in the biquad's own
   configuration (gmin and source stepping both failed), and 1e11 found a wrong point with
   OUTP at 1.01 V, so the bench has no shunt. With the modulator extracted as well, as in
   the channel configuration where the mismatch rows run, all 30 samples at slow find their
   operating point without it.

Degeneration of gm3 in 0.25 um fingers
   To draw gm3's degeneration pair ABBA between dummies like those of gm2 and gm4, each 0.5/1 um
   device was first split into two 0.25 um fingers. At that width the generator's source and
   drain metal1 (0.21 um tall, for the via) sits 0.16 um from its gate contact metal at both
   ends, and the kit's deck flagged 24 cases of M1.b. M3 and M4 are now two fingers of
   0.3/1.2 um each, the same total W/L, which the generator draws 0.185 um apart. On the
   extracted biquad the centre moved from 199.3 to 202.3 kHz at tt, from 157.9 to 158.9 kHz at
   slow and from 248.1 to 255.4 kHz at fast. Q rose by at most 0.013 and the gain fell by under
   0.03 dB.

Modulator layout
----------------

Input capacitors too large for one MIM device
   The kit's cap_cmim generator stops at 30 um a side, so the 51 um capacitors could not be
   drawn as one device. Each is now four units of 25.5 um in a 2 by 2 array, and the schematic
   gives the same device with m = 4. The units add 1 % of perimeter capacitance. With this and
   the wider reset NMOS below, the schematic's bench figures moved by at most 0.04 uV at tt,
   slow and fast.
   The two arrays were later replaced by one checkerboard array of the eight units (see
   Input capacitor centroids 57 um apart).

Gate ends short of pSD with a single gate contact
   PMOS and NMOS drawn with their gate contact at one end only failed pSD.i and pSD.j at the
   other end, where the guard ring's implant sits closer than 0.3 um to the gate. Every device
   now has contacts at both ends. The 0.5 um NMOS of the reset inverters then broke M2.b
   between its short source and drain strips and the gate pads, so those two NMOS were widened
   to 1 um in the schematic as well.

Offset of 5.1 uV on the extracted modulator at tt
   The first layout read 5.09 uV in the modulator bench at tt against -0.57 uV on the
   schematic. In scratch copies of the run, removing the extracted capacitances to the clock
   lines, or to XP and XN, brought it back to the schematic figure, while removing those to INP
   did almost nothing. The chopb riser ran
   left of the axis beside the XN stub and the phase riser right of it beside the XP stub, and
   XN and XP ran on different layers just above the phase bus. XN then coupled 0.27 fF to chopb
   and 0.17 fF to phase, and the difference came back into INP once a period through MCP. The
   two risers are now stacked on the axis (chopb on Metal3 over phase on Metal2) and the X
   buses run 3 um above the clock buses. Both X nodes now see 0.22 fF to chopb and 0.32 fF to
   phase, and the bench reads -0.55 uV at tt.
   With the transmission gates the risers still meet on the axis, now at clock buses between
   the NMOS and PMOS rows, and the X buses run above the PMOS row. On the extracted layout of
   the transmission gates XP sees 0.33 fF to phase and 0.30 fF to chopb, and XN 0.34 and 0.30.

Input capacitor centroids 57 um apart
   CINP and CINN were two 2 by 2 arrays, one each side of the axis, so any gradient across the
   block reached them in full. The eight units are now one 2 by 4 array with P and N as a
   checkerboard (P N P N over N P N P). Both centroids sit on the array's centre, each half
   has two corner units and two edge units, and the array and its wiring are drawn once and
   mirrored about the axis with P and N swapped. The diagonal units of a half are joined at
   their common corner (top plates on TopMetal1, bottom plates on Metal5 under them). XP and
   XN cross once below the array and OUTP and OUTN once above it, both beside the axis. The
   checkerboard puts 15.5 fF between XP and XN and 14.4 fF between OUTP and OUTN, against
   4 pF per side.

INN loaded more than INP
   The PMOS switches shared one well on INN, which gave INN 10.1 fF of wiring against 4.5 fF
   on INP, and 1.4 fF of clock coupling against 0.2 fF. Each input now has the PMOS pair of its
   transmission gates in a well of its own, tied to that input at the outer side of the ring,
   and the NMOS rings sit on VSS. Both rows are mirrored about the axis. ``tools/wiring.py`` on
   the extracted layout gives 14.77 against 14.78 fF on INP and INN, 55.9 against 56.7 fF on
   XP and XN, and 63.8 against 63.9 fF on OUTP and OUTN. INP and INN couple 0.956 fF to phase
   and 0.811 fF to chopb each. The well junctions are not extracted, and they are alike.

Metal2 area at the well ties
   The via stack from each PMOS ring to its input had 0.08 um2 of Metal2 and failed M2.d. Its
   Metal2 is now 0.2 by 0.8 um.

Offset at fast 1.4 uV from the schematic on the extracted transmission gates
   The modulator bench read 2.21 uV at fast on the extracted modulator against 0.77 uV on the
   schematic (-0.53 against -0.95 at tt, 2.22 against 2.35 at slow). In scratch copies of the
   fast run, removing the extracted capacitances to the clock lines gave 2.40 uV, to XP and XN
   2.04, to INP and INN 2.25, and every extracted capacitance of the block 2.00. Setting the
   switches back to pre_layout=1 gave 1.07 uV. Extracted devices carry pre_layout=0, under
   which the kit's model drops its gate fringe capacitance and shortens the gate overlap, and
   Magic does not put gate-to-diffusion capacitance back, so the feedthrough of every switch
   is smaller than on the schematic. Nothing in the wiring causes the difference, and the
   drawing is unchanged. At input_cm=0.9 and tt the bench reads -6.42 uV against -8.00 on the
   schematic. There, removing the clock lines' loads to the supplies and to each other gave
   -7.42 uV and removing the inputs' coupling to the clocks -7.00, because the drawn clock
   lines carry about 9 fF each against the 4 fF the schematic estimates, which slows their
   edges.

Pass-gate NMOS of 0.5 um in the clock generator
   The clock generator's always-on pass gate has a 0.5 um NMOS (MTGN) with its gate on VDD. In a
   test cell checked with the kit's deck, the generator's device with its guard ring and a gate
   contact at one end failed pSD.j, because the ring's pSD came 0.22 um from the gate at the end
   without a contact. With or without the ring, its gate pad on Metal2 sat 0.06 um from the short
   drain and source strips and failed M2.b. MTGN is now drawn without a ring and with its one gate
   contact on Metal1 only (the generator's ``viagate 0``). The gate runs up on Metal1 to the VDD
   ring of the PMOS above it, and the rings of the devices beside it tie the substrate for LU.b.

CHOP beside ck2 at the pass gate
   In the first drawing of the clock generator (commit 8902388) the Metal3 link between the CHOP
   strips of the two pass-gate devices ran 0.31 um from the ck2 link over about 10 um.
   ``tools/wiring.py`` on the extracted layout gave 2.20 fF from ck2 to CHOP against 0.72 fF from
   ck1, a bypass across the pass gate that the phase path does not have. CHOP now reaches both
   strips from a riser outside the pass gate's ring, and the pass gate's gate ties and the first
   inverter's CHOP strap step aside from the ck links between the rows. On the extracted layout of
   commit e693828, ck2 couples 1.27 fF to CHOP and ck1 0.70 fF. In all, ck1 carries 4.22 fF of
   wiring and ck2 3.69 fF. The rest of the difference comes from each device's own neighbouring
   strip, which is a supply for the inverter's drain and CHOP for the pass gate's output.
   In a scratch transient of the modulator alone at tt, driven by the kit buffer as in the
   modulator bench, phase crossed half the supply 12 ps before chopb on both edges with either
   drawing, against 19 ps on the schematic. The modulator bench on the extracted modulator of
   commit e693828 reads -1.47, -0.52 and 2.36 uV at tt, slow and fast, against -1.74, -0.55 and
   1.43 uV on the schematic. The first drawing read -1.47, -0.53 and 2.36 uV.

400 kHz line from unequal coupling of the inputs to phase and chopb
   With phase and chopb switching together, any difference in a node's coupling to the two
   lines leaves a net charge on it at every edge, of opposite sign on the two edges. On the
   extracted layout of commit c369d06 INP and INN coupled 0.957 fF to phase and 0.811 fF to
   chopb, XP 0.329 against 0.298 fF and XN 0.335 against 0.301 fF. The modulator bench with
   the extracted modulator read a 400 kHz line of 25.6, 22.5 and 28.6 uV at the biquad input
   at tt, slow and fast, against 0.32, 0.40 and 0.56 uV on the schematic. Scratch extractions
   with the inputs cut apart showed where the difference came from. Each PMOS well, which sits
   on its input, took 0.074 fF from the fringe of phase_high beside it and almost nothing from
   chopb, and the input risers cross phase three times and chopb once.
   A short Metal1 strip of chopb now runs between phase_high and the outer half of each well,
   and a Metal3 chopb stub runs under each inner X riser. Their lengths were trimmed on the
   extraction. ``tools/wiring.py`` on the extracted layout now gives:

   ======  ==========  ==========
   node    phase (fF)  chopb (fF)
   ======  ==========  ==========
   INP     0.939       0.941
   INN     0.939       0.941
   XP      0.327       0.325
   XN      0.333       0.328
   ======  ==========  ==========

   The same bench on this extracted layout reads a line of 0.56, 0.31 and 1.06 uV and an
   offset of -1.48, -0.53 and 2.36 uV at tt, slow and fast (schematic -1.74, -0.55 and
   1.43 uV).

Noise at 1.08 V and 85 C
------------------------

Noise of 44.2 nV/rtHz at ss, 1.08 V and 85 C
   The extracted core read 44.2 nV/rtHz against 40 at slow_hot. In scratch copies of the
   schematic with its wire loads (44.8 nV/rtHz), removing the 120 fF of tank wiring per side
   brought it to 38.7, while removing the fold-node or the inner-node wiring changed it by less
   than 0.4. The tank had grown to 0.32 pF per side (0.2 pF of capacitor and the drawn wiring),
   so the biquad sat at 150 kHz and Q 0.52 at slow (158 kHz on the extracted core), below the
   chop frequency, and the chopped gain at slow_hot was 1.9 dB under the design's. Three
   attempts were run on the schematic with wire loads, each with the noise, stability, biquad
   and modulator benches at tt, slow and fast:

   1. Modulator switches at 8u/0.15u (from 4u), with the tank at two units: 36.8 nV/rtHz, but
      the modulator offset at fast became -6.0 uV against the specification's 5, because the
      switch charge doubles.
   2. Tank capacitors C1 and C2 at two units (from four): 39.6 nV/rtHz, but the biquad's
      common-mode loop lost its margin (43.3 degrees at fast against 45), because the tank is
      the dominant pole of that loop as well. One unit gave 37.8 nV/rtHz and 36.8 degrees.
      A capacitor on the control line instead made the loop worse (33.9 degrees with 100 fF),
      because that node is its second pole.
   3. Tank capacitors at one unit, and one unit (C6, C7) from each tank node to the
      common-mode control line. For the difference the control line is a virtual ground, so
      C6 and C7 only add to the tank (0.22 pF per side in all). For the common mode they feed
      the tank to the control line past the sense amplifier, a zero that lifts the loop's
      margin. Schematic: 39.6 nV/rtHz and 65.3 degrees at fast.

   The third is drawn. On the extracted core the noise bench reads 39.4 nV/rtHz at slow_hot
   (34.6 at fast, the worst of the three corners), the common-mode margin is 65.3 degrees at
   fast, and the biquad sits at 240, 190 and 300 kHz with Q 0.40 to 0.43 at tt, slow and fast.

Noise of 47.5 nV/rtHz with the biquad gates settled on leakage
   The noise bench held the biquad gates and the pseudo-resistor midpoints at VCM through
   10 GOhm, which is the state just after reset. A true operating point with RST low and no
   hold (the ``noise_settled`` bench) put the gates 339 mV above VCM at ss, 1.08 V, 85 C, where
   gm1 and its fold lose headroom and the noise read 47.5 nV/rtHz against 40 (118 mV and
   33.1 nV/rtHz at fast). The chip reaches that state seconds after each wake-up. With the
   gates held at VCM by ideal sources, 3.1 pA flowed into each gate at ss, 1.08 V, 85 C and
   14.5 pA at fast. Lone devices at the same bias gave 1.35 pA from the reset PMOS's drain
   junction and 0.75 pA from the pseudo-resistor's, both reverse biased to n-wells on VDD. The
   same wells held the pseudo-resistors in the body effect, so a pair passed under 2 pA with
   0.45 V across it.

   The pseudo-resistors and the reset PMOS now sit in n-wells tied to VCM. Their junctions on
   the gates are unbiased, the wells' own leakage goes into VCM, and a pair passes 0.8 pA at
   50 mV at ss, 85 C (15 pA at fast). What remains is gm1's gate current, 9.8 pA at fast. On the
   extracted modulator and biquad the settled gates sit 9.8 mV below VCM at ss, 1.08 V, 85 C
   and 12.9 mV above it at fast, and the noise reads 36.6 and 32.5 nV/rtHz, within 0.1 nV/rtHz
   of the held figures. The rows ``noise_settled_hot_low`` and ``noise_settled`` keep the case.

Sequencer flow
--------------

Power grid did not fit a 55 um core
   The first floorplan had a core of 54.7 by 55.4 um, which the synthesised cells fill to
   about 36 %, and the stock grid stopped with PDN-0185 because its TopMetal2 straps (75.6 um
   pitch, 13.6 um offset) need more room. The core is now 72 by 68 um inside a 107.5 um die,
   and the rest of it is fill.

Supply bench stopped inside a flip-flop
   With the routed sequencer's kit cells in the supply bench, the transient stopped with
   'timestep too small' on a CLK edge between 17 and 88 us after PD fell, mostly at the node
   between the two clocked NMOS of a flip-flop's stack, which floats between edges. A shunt of
   0.1 fF on every node (cshunt) only moved the stop to a later edge, and the trap method ran
   the cells alone to the end but stopped with the channel beside them. Giving every node
   1 TOhm to ground in that deck (rshunt) let it run to the end at tt and slow, and the
   channel's own power-down current at tt moved from 6.06 to 6.2 nA.

Sequencer logic
---------------

READY glitched in the routed netlist
   The first RTL compared the count with 160 combinationally and cleared the count on the
   same edge where GAINQ took a new GAIN value. In a delay-free Icarus run of the routed
   netlist with the kit's cell models, READY pulsed high for zero time on 8 such edges,
   because the equality of GAIN and GAINQ rose through one gate while the compare fell
   through several. The compare is now a flop (``counted``), and a third GAIN flop lets the
   count and ``counted`` clear one edge before GAINQ moves. READY after a GAIN change comes
   one cycle later (edge 163). The ``logic`` bench runs the netlist on every sign-off and
   counts such pulses (``gate_ready_pulses``), now 0.

Channel
-------

Output inverted at 0.3 V input common mode, slow
   In the datasheet's core step run at slow (ss, 1.08 V, -20 C) with the detector's reference
   at 0.3 V, +50 uV in settled the output at -10.9 mV and -50 uV at +6.2 mV, so the channel
   gave about 44 dB with the wrong sign. At tt and fast the same input works (61.85 and
   59.76 dB), and at slow 0.6 and 0.9 V work. The cause has not been traced and nothing
   was changed. The specification places the detector at 0.6 V. At slow the datasheet gives 0.6 to
   0.9 V as the tested range, and 0.4 and 0.5 V were not run. Run again after the biquad's tank
   change (run ``sheet-common-mode`` of commit c23568d), the plateaus were -11.0 and +4.6 mV,
   the same failure.
   The cause was the PMOS switches, which read 9.5 MOhm at 0.3 V at slow. With the transmission
   gates the same run gives 61.12 dB and -5.5 uV at slow and 0.3 V (run ``sheet-common-mode`` of
   commit c0bd1f4). At fast the channel now misses its offset at both ends of the range instead
   (77.0 uV at 0.3 V, -45.2 uV at 0.9 V), from the switches' gate current (section Modulator).
