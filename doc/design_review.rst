Design review
=============

The plan was reviewed against the specification before design work began, and a second
review of the plan added three cases. Each row gives the failing case, how serious it was, what
was changed, and the test or run that covers it now. Rows marked "not covered yet" wait for a
part that is not built; the same items stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The MFB input, (1 + jQ)/R1 at its centre, loads the biquad's 1.5 uS gm2 with about
       8 uS, so the biquad gives 24 dB and the channel about 43 dB.
     - fatal
     - Source followers at the mfb input, R2 at most 2 MOhm, follower output resistance at
       most R1/10.
     - ``biquad`` bench loaded by the mfb cell's followers; ``function_typical`` and
       ``dc_gain`` rows from the ``channel`` bench.
   * - 2
     - At slow the centres fall 17 % and the summed phase error reaches 48 degrees, so the
       gain is 54.2 dB at Q = 0.8.
     - fatal
     - Q of 0.5 and 0.6, the MFB centre placed so the typical phase sums to zero.
     - ``dc_gain`` and ``function`` rows at every corner (``channel`` bench). The model's
       per-corner gain is not covered yet.
   * - 3
     - The gyrator shorts the biquad output at DC, so gm1's offset current puts about
       230 mV on the gyrator's inner node at 3 sigma.
     - serious
     - Heavily degenerated gyrator transconductors whose tail current carries gm1's offset
       current.
     - The ``biquad`` bench prints the inner node's DC level. The 30-sample mismatch run at
       slow is not covered yet.
   * - 4
     - Folded noise adds in power at any phase while the signal demodulates as cos of the
       phase, so the plan's 29 nV becomes 42 nV at fast.
     - fatal
     - Lower Q, noise referred to the demodulated DC gain.
     - ``noise`` bench at every corner; the known-answer test in which a 60 degree phase
       doubles the referred noise.
   * - 5
     - With EN behind the synchroniser the bias settles 60 to 65 us after PD falls, and with
       CLK stopped it never starts.
     - fatal
     - EN is the inverse of PD with no clock.
     - ``bias_startup`` measured from PD; the logic bench's directed case with CLK stopped.
   * - 6
     - VDD ramps with PD low and nothing resets the sequencer, so READY may come up high.
     - serious
     - PD must be high while VDD ramps; EN needs no flop.
     - The ``startup`` and ``channel`` benches ramp VDD with PD high; the datasheet pin table.
   * - 7
     - GAIN high changed the biquad's load, and a floating R3 of R1/0.9 moves the centre
       1.38 times. READY stayed high while the output re-settled after a GAIN change.
     - serious
     - Followers isolate the biquad, floating R3 = 2.22 R1, GAIN synchronised, and each
       change restarts the READY count.
     - ``mfb`` bench at GAIN high; the logic bench's GAIN-change cases. The
       ``offset_gain_high`` row runs the ``channel`` bench with GAIN high.
   * - 8
     - gm1 at 150 uS with heavy degeneration needs 21 uA for the pair alone.
     - serious
     - gm1 lightly degenerated, its current set by noise at fast.
     - ``active_power`` and ``noise`` rows.
   * - 9
     - The switched input resistance of 7 MOhm and 2 to 3 pF of Cin lose 1.1 to 1.7 dB, not
       0.5 dB, against the gate capacitance.
     - serious
     - Cin of 4 pF, the real loss in the gain and noise tables.
     - ``dc_gain`` row on transistors. The model's input-network term is not covered yet.
   * - 10
     - The wake-up line used the typical low-pass settling. At slow READY came only 90 us
       after the output settled.
     - minor
     - READY at 160 cycles, settling at slow stated.
     - ``wake_up`` and ``function`` rows at slow.
   * - 11
     - CLK stops while PD is low, CHOP freezes and READY stays high.
     - minor
     - The datasheet requires CLK whenever PD is low.
     - Datasheet only. Not checked by any bench.
   * - 12
     - d_cosim draws no supply current, so the sequencer's leakage is missing from
       ``pd_ua``.
     - minor
     - The supply bench runs the routed sequencer as kit cells beside the channel and adds
       its current.
     - ``powerdown_current`` and ``active_power`` rows.
   * - 13
     - The clock-gating latch has no reset, so CHOP is unknown for the first CLK-high phase.
     - minor
     - PD clears the latch.
     - The ``logic_reset`` row, whose reset test powers up with CLK stopped high.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model's offset takes only spike charge, so a 25 mV offset of the un-chopped
       low-pass buffers (22 uV at the input) passes a model row of about 11 uV.
     - serious
     - Each mismatch sample of the model adds the simulated DC output offset of the
       low-pass and demodulator, divided by the demodulated gain, with its sign.
     - Not built yet: the rule is part of the model's pending item.
   * - S2
     - With GAIN high the gain ahead of the low-pass falls 20 dB, so 4 uV of buffer offset
       becomes 40 uV at the input.
     - serious
     - Buffer input pairs sized for about 1 mV at 3 sigma, and the channel run also at
       GAIN high against the same 20 uV.
     - The ``offset_gain_high`` row, the ``channel`` bench with GAIN high at every corner,
       on nominal devices. No mismatch run covers GAIN high yet (listed pending).
   * - S3
     - READY stays high for 5 to 15 us after a GAIN change, while the old gain is still
       active, because GAIN passes the synchroniser first.
     - serious
     - READY is forced low while GAIN differs from GAINQ, and the count restarts on the edge
       that updates GAINQ.
     - The logic bench compares READY with its model 1 ns after every GAIN edge.

Review of the first channel
---------------------------

The first channel was read as a designer reads it (netlists, benches, measurement code and the
waveforms of a CI run), with short runs of single cells at the corners. The repairs below
follow from it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 2u/0.13u modulator switch pair read 26.7 kOhm at slow against its 4.5 kOhm note, and
       the noise bench read 59.9 nV/rtHz there.
     - fatal
     - Four PMOS switches of 4u/0.15u with their n-well on INN, 4.7 kOhm at slow. A test with
       20u/0.5u switches had confirmed the cause (29.3 nV/rtHz). Replaced by the transmission
       gates of D1.
     - ``noise`` row at every corner (36.3 nV/rtHz at slow).
   * - R2
     - 10.8 uV of offset at fast with nominal devices.
     - serious
     - The modulator bench showed leakage, not switch charge: 10.5 uV with the clock stopped.
       The NMOS switches were dropped and the PMOS wells moved to INN. Dummy switches were
       tried and moved the offset by 250 uV, so the design has none. The transmission gates
       of D1 bring the NMOS back, with its gate current balanced against the PMOS's at 0.6 V.
     - ``modulator_offset`` and ``modulator_offset_mismatch`` (30 samples) at every corner,
       and ``offset`` from the ``channel`` bench.
   * - R3
     - The un-chopped low-pass offset, 1.4 mV at 3 sigma, is 14 uV at the input at GAIN high,
       and the GAIN-high row ran on nominal devices.
     - fatal
     - Buffer pair of 160u/30u: 0.39 mV differential at 3 sigma at tt, 0.86 mV at fast.
     - ``baseband_offset_mismatch`` and ``baseband_offset_mismatch_gain_high``, 30 samples at
       every corner (worst 10.9 uV at fast, GAIN high).
   * - R4
     - Wake-up was read on a sliding mean, and the raw output carried 1.3 to 2.1 % of chop
       residue.
     - serious
     - Wake-up read on the raw output. An input pole (2.4 MOhm, 4 pF) and 10 pF on each
       output cut the residue to 0.1 % at tt and 0.41 % at fast.
     - ``wake_up`` and ``output_residue`` rows from the ``channel`` bench; known-answer tests of
       ``measure.channel``.
   * - R5
     - Block benches ran on ideal 0.5 uA, which put the biquad centre at 209 kHz at slow
       against 155 kHz on the bias cell, and the MFB fold sources at 98 mV.
     - serious
     - Every block bench takes its currents and VCM from a bias cell of its own. The op-amp's
       replica resistors grew to 0.9 MOhm, which leaves 139 mV on the fold sources at slow.
     - ``biquad_q``, ``mfb_q`` and the stability rows.
   * - R6
     - The biquad bench's operating point came from the transient fallback.
     - serious
     - Floating gate nodes held to VCM through noiseless 10 GOhm, and every bench fails on a
       fallback (``measure.operating_point``).
     - Every deck bench's post step; ``free_gate_mv`` and ``free_gain_db`` of the ``biquad``
       bench at fast.
   * - R7
     - MFB stability was shown at GAIN low only.
     - minor
     - None needed: 114 and 65 degrees at fast with GAIN high.
     - ``mfb_stability_gain_high`` and ``mfb_cmfb_stability_gain_high``.
   * - R8
     - The leaf schematics were grids written by a schematic writer.
     - style
     - Every leaf sheet drawn by hand, each netlist compared once with netgen, the writer
       removed.
     - The netlists themselves. No test compares drawings any more.
   * - R9
     - Under mismatch at slow the biquad centre ranged from 55 to 397 kHz, because the
       inner-node loads' current mismatch over the small gm3 put up to 126 mV on the tank.
     - fatal
     - Each inner load split into a long fixed PMOS and a small common-mode part.
     - ``biquad_inner_mismatch`` and ``biquad_gain_mismatch``, 30 samples at slow.

Review of the drawn core
------------------------

The landing with the drawn modulator and biquad, the model, the routed sequencer and the
datasheet was read as a designer reads it (schematics and their size notes, layout scripts and
their extractions, the model and the noise bench), with short runs of single blocks at the
corners and a clean-clone CI run. Rows D2 to D5, D10 (biquad part), D11 (biquad part) and D12
belong to the biquad's second pass and the power-gated sequencer, which are not built yet, and
stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The modulator was four PMOS switches, not a complementary modulator. At slow one
       switch read 9.5 MOhm at 0.3 V and the channel's output inverted there.
     - fatal
     - Four transmission gates (NMOS 2u/0.2u, PMOS 8u/0.2u), each PMOS well on its own input,
       at most 3.4 kOhm at slow from 0.3 to 0.9 V. At fast the gate current of the one device
       that conducts at either end of the range flows into the source, so the offset rows at
       0.3 and 0.9 V are not met (pending, three attempts in the design failures). The first
       clock section switched phase one inverter after chopb, and the charge this left on the
       detector node at each edge gave the channel 1.59 % of chop residue at fast. Phase and
       chopb now come from two delay-matched paths, and the layout couples each input node
       alike to both lines.
     - ``modulator_offset_cm_low``, ``modulator_offset_cm_high``, ``noise_cm_low`` and
       ``noise_cm_high`` at every corner; the channel at 0.3 and 0.9 V at slow and fast
       (``make crossings``, corners document). ``modulator_line`` (the 400 kHz line at the
       biquad input) and ``output_residue`` at every corner.
   * - D2
     - Power-down current at fast was 0.986 uA against 1 uA, 0.856 uA of it the sequencer's
       kit cells.
     - serious
     - Not built yet: a power-gated sequencer.
     - ``powerdown_current`` holds the limit. The 30 % margin is not covered yet.
   * - D3
     - Noise at ss, 1.08 V, 85 C was 39.4 nV/rtHz against 40.
     - serious
     - Not built yet: long fold sources in the biquad.
     - ``noise_hot_low`` holds the limit. The 10 % margin is not covered yet.
   * - D4
     - The biquad's fold devices sat 35 to 45 mV above saturation at slow and at the hot
       crossings.
     - serious
     - Not built yet.
     - Not covered yet.
   * - D5
     - The biquad's centre was 190, 240 and 300 kHz at slow, tt and fast.
     - serious
     - Not built yet: the biquad centred on 200 kHz with a MIM-dominated tank.
     - Not covered yet.
   * - D6
     - The model passed the biquad's noise through the held-loaded MFB stage and divided by the
       chopped gain, so it read about 1 dB low, and a pending row claimed the noise bench read
       3.6 dB high.
     - serious
     - The model carries each noise band through the chopped load as it carries the signal.
       The noise bench prints ``held_gain_db``, and the false pending row is gone.
     - Known-answer test of a load whose held gain is 6.02 dB under its chopped gain; the
       model's ``noise_nv`` against the ``noise`` bench at every corner (model document).
   * - D7
     - The analog configurations ended on 'tool:' rows, and did not declare the other drawn
       block of their benches.
     - serious
     - Each analog configuration declares every drawn cell of its benches. Its rows wait for
       the bias cell and the MFB stage, which are not drawn, and say so.
     - ``signoff/pending`` rows of the modulator and biquad configurations.
   * - D8
     - The offset rows under mismatch ran at tt only.
     - serious
     - Rows at tt, slow and fast at both gains, sharing the model's mismatch runs. Each
       model run at GAIN low takes its back bench again at GAIN high, so both gains read the
       same samples.
     - ``offset_mismatch_corners`` and ``offset_mismatch_corners_gain_high`` (30 samples), and
       a goal of 10 uV at GAIN low (9.04 uV at fast in the CI run of 4d06d9c).
   * - D9
     - The model's offset was the detector node's measured mean, with a time constant of
       0.86 ns.
     - serious
     - The offset is the plateau's leakage term plus each edge's charge, from a decay fitted
       with one time constant near the node's RC, drained through the source over the chop
       period. The measured mean is printed beside it.
     - ``modulator_offset_check`` (equation less measured mean within 0.5 uV in every sample)
       and the known-answer tests of ``spike_decay``.
   * - D10
     - Biquad and modulator wiring was not symmetric; Cin's two halves had centroids 57 um
       apart.
     - serious
     - Modulator: Cin as one 2 by 4 checkerboard with a common centroid, switches mirrored
       about the input axis, INP and INN within 0.1 % of each other in wiring and clock
       coupling. Biquad: not built yet.
     - ``tools/wiring.py`` on the extracted modulator (P against N within 5 %). The biquad
       is not covered yet.
   * - D11
     - N-wells tied to signal nets were missing from the extraction.
     - minor
     - Modulator: each input carries one PMOS well, so both load alike; the well junction is
       still not extracted. Biquad: not built yet.
     - Not covered yet.
   * - D12
     - Left on the pseudo-resistors, the biquad gates settled 339 mV above VCM at ss, 1.08 V,
       85 C, where the biquad gain fell to 38.8 dB.
     - serious
     - Pseudo-resistors and reset PMOS in n-wells on VCM, so no junction on the gates is
       biased. The settled gates sit within 13 mV of VCM at 85 C.
     - ``noise_settled_hot_low`` and ``noise_settled``, which print the gates' level.

Review of the plan's extension
------------------------------

The plan's extension (the front end's second pass, the power-gated sequencer, the drawn macro
and the eight-channel version) was reviewed against the specification and the rest of the
plan. The plan holds each fix. Only E8 touches a part that is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With the multiplexer at one end of a row of front ends, a far channel's route couples
       about 15 fF onto a neighbour's 1 MOhm biquad output, -35 to -45 dB against -60 dB.
     - serious
     - Source followers in each front end drive the multiplexer from at most 14 kOhm.
     - Not built yet (eight channels).
   * - E2
     - Crosstalk read as an idle channel's output fails on that channel's own offset.
     - serious
     - The aggressor steps from +500 to -500 uV and the victim's change is divided by the
       aggressor's own.
     - Not built yet (eight channels).
   * - E3
     - A whole-channel transient of the macro with its sequencer as transistors costs about
       17 CPU-minutes a corner.
     - serious
     - The macro's row is a short bench around the PD edges; the long runs keep the sequencer
       in d_cosim.
     - Not built yet (macro). CI prints its wall and CPU time: 20.1 minutes and 143.1
       CPU-minutes for 4d06d9c, within the 30 minutes and 150 CPU-minutes it should take.
   * - E4
     - A differential DC of the gm1 gates reaches the gyrator's inner node about 250 times
       larger, and no bench saw the gates' settled level.
     - serious
     - A true operating point with RST low at 85 C over the mismatch samples, or a DC servo.
     - Not built yet (biquad's second pass).
   * - E5
     - The power-down budget left the gated sequencer no room, and the header's current read
       near zero with d_cosim.
     - minor
     - One budget at ff, 1.32 V, 85 C; the gated rail loaded by the kit-cell netlist.
     - Not built yet (power-gated sequencer).
   * - E6
     - Isolation released by PD lets RST read low before the logic is reset.
     - minor
     - Isolation and reset released together by one rail-up signal.
     - Not built yet (power-gated sequencer).
   * - E7
     - The eight-channel power was put near 150 uW, against about 230 uW.
     - minor
     - Figures corrected.
     - Not built yet (eight channels).
   * - E8
     - Two switches at their 4.5 kOhm limit at 85 C give 13.3 nV/rtHz, not 10.
     - minor
     - Budget corrected. The transmission gates read at most 2.1 kOhm at ss, 1.08 V, 85 C.
     - ``noise`` at every corner, ``noise_hot_low``, ``noise_cm_low`` and ``noise_cm_high``.
