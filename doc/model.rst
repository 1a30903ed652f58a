The channel model
=================

``model/`` is a Python model (numpy, scipy) of the chopped channel. It does not simulate the
channel: it runs two short block benches at the corner and mismatch sample of the row, on the
extracted modulator and biquad, and forms the channel's gain, offset, noise and bandwidth from
what they measure. ``signoff/sicchop.toml`` runs it as the command bench ``model``
(``python3 -m model``) for the rows ``offset_mismatch``, ``offset_mismatch_stretch``,
``offset_mismatch_gain_high``, ``offset_mismatch_corners``, ``offset_mismatch_corners_gain_high``,
``bandwidth``, ``modulator_offset_mismatch``, ``modulator_offset_check``,
``baseband_offset_mismatch`` and ``baseband_offset_mismatch_gain_high``, and the bench
``agreement`` (``python3 -m model.agreement``) holds its gain against a transistor transient.
Every figure below is the model's unless it names another bench. The runs named in the
sections on noise and figures were made on the earlier modulator of four PMOS switches (commit
2db6190 and before); the transmission-gate modulator's figures come from the CI run given in the
README.

Notation: fc = 200 kHz is the chop frequency and T = 1/fc its period. m(t) is the chop clock,
+1 while CHOP is high (the modulator and the demodulator both pass straight then) and -1 while
it is low; its Fourier coefficients are M_n = 2/(j pi n) for odd n and zero for even n.

Inputs
------

Both benches are biased from the bias cell, clock CHOP (and GAIN, from ``gain_pin``) through a kit
buffer ``sg13g2_buf_2`` with 2 ns edges, carry the channel core's wire loads, and include
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so each runs at the row's corner and sample on the
cells that signoff gives (the modulator and biquad extracted). Each block is loaded by its next
stage. ``model/decks.py`` holds them.

front: detector model, modulator, biquad, MFB stage
   The detector model (200 kOhm and 1 pF from a 0.6 V reference) feeds the modulator, whose
   outputs drive the biquad (inputs crossed, as in the core), which the MFB stage loads.

   * AC in the held phase (CHOP low): the biquad's response from its inputs to its outputs.
   * ``.noise`` at the biquad outputs (detector resistance noiseless): modulator, bias and biquad.
   * A 35 us transient: RST high from the operating point until 1 us, as the sequencer leaves it,
     then zero input until 20 us and a 200 uV DC step. Two whole periods before the step give the
     modulator's spikes at the detector node (v(inp) - v(ref)); two whole periods at the end,
     less those before the step, give the modulator's output per volt of input, resolved into
     its odd harmonics A_k.

back: MFB stage, demodulator, low-pass
   The MFB stage, driven at VCM by a differential source, feeds the demodulator and the low-pass
   with its 2 pF loads; ammeters sit between the MFB outputs and the demodulator.

   * The operating point in the held phase: the demodulator's and the low-pass's DC outputs.
   * AC in the held phase: the MFB stage's response on its load, the load's admittance Y(f)
     (demodulator and low-pass, from the ammeters), and the low-pass response from the
     demodulator's output to the channel's output. A second sweep drives 1 A differential into
     the MFB outputs with the input off, which gives the impedance there.
   * ``.noise`` at the MFB outputs (its own noise) and at the channel output at 100 Hz.
   * A 15 us transient with CHOP running: the demodulator's output over the last two periods.

A run takes about 30 CPU seconds.

Gain
----

The biquad's response is fitted as a band-pass (centre f0, Q and signed gain G) between fc/2 and
2 fc:

    H(f) = G (j f / (f0 Q)) / (1 - (f/f0)^2 + j f / (f0 Q))

The MFB stage is first stripped of its load: with Z_node the impedance at its outputs with the
load in place and Y the load's admittance,

    Z_o = 1 / (1/Z_node - Y),    H_oc = H_loaded (1 + Z_o Y)

and H_oc is fitted as a band-pass in the same way. The fits hold within 1.4 to 3.9 % of the swept
response in their band.

Held in one phase, the MFB stage would see Y(k fc) at each harmonic. Chopped, the demodulator
hands the low-pass's admittance back translated: a voltage V_j at j fc on the MFB outputs is
chopped to M_n V_j at (j + n) fc, where the low-pass draws Y((j + n) fc), and chopped back, so the
current at q fc is

    I_q = sum over j of T_qj V_j,    T_qj = sum over even p of M_(q-p) Y(p fc) M_(p-j)

The fundamental meets the low-pass at DC, where it draws no current, so the chopped stage is
loaded less than in the held phase. With B_q = A_q H_bq(q fc) driving the stage, its output
harmonics solve

    V = (1 + Z_o T)^-1 H_oc B

over q = -15 ... 15 (odd), and the demodulated DC per volt of input is

    G_chop = sum over q of conj(M_q) V_q

which for an ideal modulator (A_k = M_k) and a stage without output impedance is
sum over odd k of 8/(pi k)^2 Re H(k fc): 8/pi^2 abs(H) cos(phi) from the fundamental alone, where
phi is the path's phase error at fc. The channel gain is G = G_chop G_lp, with G_lp the low-pass
DC gain.

Two effects that a held-phase AC of the whole chain misses are in this form. The modulator's
output for a DC input (A_k, from the transient) is not the held-phase response from the source,
because the detector's 1 pF sits on the un-chopped side (``input_factor_db``, about -0.7 dB
against an ideal chopper at every corner). And the chopped load on the MFB stage costs about
0.1 to 0.3 dB against the stage unloaded (``chopped_load_db``), where the held load would cost
0.8 to 1.2 dB (``held_load_db``). A short transient of the whole chain showed that the held load
loses its effect only as the low-pass input settles, over about 100 us.

Offset
------

The modulator's switches put charge on the detector node at every chop edge, and that charge
drains through the 200 kOhm source. Section 3.2 of the multichannel chopper readout paper gives
the spike of one switch from its channel charge (its equation 3), and the offset that such
spikes leave after an AC amplifier band-limited to twice the chop frequency, about
(2 tau / T)^2 V_spike (its equation 4). On our detector node the spike is not amplified as a
spike. Its charge q leaves through R as a mean current q/T, which is a DC voltage at the input,
and the chopper amplifies that like the signal. So for this node we take the mean current
through R, not equation 4.

In each half period i after an edge t_i, the node's plateau p_i is its mean over the last fifth.
The plateaus carry the switches' leakage through R, which stands as its own term. The node less
its plateau is fitted, over every edge of the two periods before the front step at once, as one
decay

    v(t) - p_i = V_i exp(-(t - t_i) / tau)        for t_i + 50 ns <= t < t_i + T/2

with one time constant tau for the node and an amplitude V_i for each edge. The first 50 ns
hold the clock feedthrough (a lobe of a few nanoseconds, up to 1 mV high) and the fast charge
sharing between the node and the input capacitors, which the fit leaves out. tau must lie
between 0.5 and 5 times R times the detector's 1 pF (100 ns to 1 us), or the model stops: the
node holds its own 1 pF and, through the switch that is on, the input capacitor in series with
the biquad's gates. The node's capacitance is then tau / R, and the charge that each edge put on
it is q_i = V_i tau / R. The modulator's offset at the input is

    V_leak = mean(p_i)
    V_spike = (R / T) sum over the edges of one period of q_i (1 - exp(-T / (2 tau)))
    V_mod = V_leak + V_spike

where the last factor is the share of the charge that has drained before the next edge.
``modulator_leakage_uv``, ``modulator_spike_uv``, ``modulator_tau_ns``, ``modulator_node_pf``
and ``modulator_charge_rise_fc`` and ``modulator_charge_fall_fc`` (q at the edges where CHOP
rises and falls) print the terms. As a check, ``modulator_mean_uv`` prints the node's measured
mean over the same two periods, which is what the old modulator bench read as -R times the mean
current through the source, and ``modulator_check_uv`` prints the equation less that mean. The
difference is the area of the clock feedthrough lobes and of the fast charge sharing, which the
equation leaves out (about -0.06 uV at every corner with nominal devices). The row ``modulator_offset_check`` holds it within
0.5 uV in every mismatch sample at tt, slow and fast.

The baseband path adds the demodulator's mean output, from the back transient over two periods
(its plateaus, which carry the MFB stage's chopped offset, and the areas of its spikes over T),
passed by the low-pass, plus the low-pass's own offset from the held operating point, referred
to the input through the whole gain, with its sign:

    V_lp = V_out,held - G_lp V_dem,held
    V_bb = (G_lp mean(v_dem) + V_lp) / G
    offset = V_mod + V_bb

``modulator_offset_uv`` and ``baseband_offset_uv`` print the two terms; ``demodulator_spike_uv``
and ``lowpass_offset_uv`` print parts of the second. At GAIN high the modulator does not see the
change, but G falls by about 20 dB, so the baseband term weighs ten times more.

A run at GAIN low runs the back bench a second time with GAIN high (subfolder ``gain_high``) and
prints ``gain_high_db``, ``offset_gain_high_uv``, ``baseband_offset_gain_high_uv`` and
``noise_gain_high_nv`` from it, with the same front bench. The front bench holds the MFB stage
only as the biquad's load, behind its source followers, so its GAIN pin barely reaches the
front. With a front run at GAIN high instead, the figures of the CI run of c0bd1f4 moved by at
most 0.007 dB, 0.002 uV and 0.02 nV/rtHz (samples 1, 7 and 13 at fast, tt and slow). The rows
at GAIN high thus read the same mismatch samples as those at GAIN low, at the cost of one back
bench (about 5 CPU seconds) instead of a whole run. With ``gain_pin = 1`` both benches run at
GAIN high and nothing is added.

Noise
-----

The noise at 100 Hz passes the MFB stage on the same load as the signal does, the chopped one.
The biquad's output noise (front bench, its density S_bq at the biquad outputs) and the MFB
stage's own noise (back bench, its density S_mfb at the stage's outputs on the held load) come
in bands at q fc + f for every odd q of either sign, with f = 100 Hz. Bands at different
frequencies are independent. The stage's own noise is first made an open-circuit source,
S_mfb |1 + Z_o Y|^2, and each band then enters the harmonic solution of the Gain section at its
own q. The demodulated output per volt at band q is w_q, with

    w = conj(M)^T (1 + Z_o T)^-1

and the noise at the demodulator's output, one-sided, is

    S_dem = sum over q of |w_q|^2 (|H_oc(q fc + f)|^2 S_bq + |1 + Z_o Y|^2 S_mfb)

For an unloaded stage, |w_q|^2 = 4/(pi q)^2, and this is the folding of ``model/folding.py``
(8/(pi k)^2 over the two bands around each k fc). The input-referred density is

    e_n = sqrt(G_lp^2 S_dem + S_bb) / (G_chop G_lp)

with S_bb the baseband path's own noise at the output, from the back bench in the held phase. It
is an estimate from ``.noise``, as in the noise bench.

We refer the noise through the chopped load, not the held one, for two reasons. The model's gain
is the chopped gain, which the agreement bench confirms within 0.1 dB, so the noise should meet
the load that the signal meets. And the baseband path's own noise does not pass the MFB stage at
all, so only the gain of the real, chopped path refers it correctly. ``held_noise_nv`` prints the
same noise with the stage held on Y at each harmonic, both for the noise and for the gain, which
is how the noise bench refers it. The two agree within 1 % with nominal devices, because the
held load lowers the noise at the MFB stage by as much as it lowers the gain. Up to commit
cf7f406 the model passed the noise through the held load but divided it by the chopped gain, so
it read about 1 dB low (the design failures document, section "Testbenches").

The noise bench (``measure/noise.py``) holds CHOP in each phase, shorts the source resistance for
the AC sweep, and refers the folded noise at the MFB outputs to the held chain's demodulated gain,
which it prints as ``held_gain_db``. Its figure and the model's:

.. list-table:: Input noise at 100 Hz, nominal devices, GAIN low (model bench, runs named in the
   section Figures; noise bench, ``signoff sim signoff/sicchop.toml noise --samples 0`` at each
   corner, on the design of commit cf7f406 with the printout renamed as in commit 0489e3b)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Model, noise and gain on the chopped load (``noise_nv``, nV/rtHz)
     - 28.84
     - 32.29
     - 34.00
   * - Model, noise and gain on the held load (``held_noise_nv``, nV/rtHz)
     - 28.84
     - 32.43
     - 33.75
   * - Noise bench (``density_nv``, nV/rtHz)
     - 29.20
     - 32.13
     - 34.60
   * - Model, chopped gain before the low-pass (dB)
     - 61.87
     - 61.34
     - 59.26
   * - Noise bench, held chain's demodulated gain (``held_gain_db``, dB)
     - 60.74
     - 60.51
     - 57.94

The model lies 1.2 % below the noise bench at tt, 0.5 % above at slow and 1.7 % below at fast.
The bench's held gain sits 0.8 to 1.3 dB below the model's chopped gain, about what the held
load costs in the model (``held_load_db`` less ``chopped_load_db``, 1.00, 0.89 and 1.09 dB), so
the remaining difference comes from the input side, where the bench shorts the source for its
gain and the model takes A_k from the transient with the source in place.

Bandwidth
---------

The bandwidth is the first frequency where the whole chain's baseband response falls 3 dB:
the same harmonic solution with every frequency moved by the baseband frequency f (B_q from
H_bq(q fc + f), T from Y(p fc + f)), demodulated, times the swept low-pass response at f. The
low-pass dominates it.

What it leaves out
------------------

* The biquad's and the MFB stage's own offsets: the demodulator chops them to fc, where the
  low-pass removes them.
* Spikes on the modulator's output side, which reach the demodulator as even harmonics; and the
  biquad's dependence on its input's DC level after reset.
* Compression: the benches are small-signal (the front step is 200 uV; the channel runs at
  50 uV).
* The mismatch of the held-phase gain used to refer the baseband offset: it is the sample's own,
  from the same benches.
* Above 15 harmonics the chopped path is ignored (about 1 % of the fundamental's weight).
* The clock feedthrough lobe at each edge of the detector node, in the modulator's offset. The
  check figure ``modulator_check_uv`` shows what it is worth.
* The noise of the detector resistance, as in the noise row. The noise of the held load itself
  (the demodulator's switches and the low-pass input resistor) is carried through the chopped
  load as if the MFB stage made it.

Figures
-------

The figures below are model runs on commit 2db6190, on the earlier four-PMOS modulator, with the
extracted modulator and biquad: ``signoff sim signoff/sicchop.toml model --corner C --samples 30
-j 2`` at each corner C (which runs the nominal devices and 30 fixed-seed samples at both GAIN
settings), and ``--samples 0 --at gain_pin=1`` at tt, slow and fast for the nominal GAIN-high
gain. The agreement bench was not run again. In the clean-clone CI run of commit 01fadc5 its
transient gave 61.66, 61.23 and 58.97 dB at tt, slow and fast (+0.07, -0.03 and +0.08 dB against
the model), and the model's gain has not changed since.

.. list-table:: Model figures, nominal devices, GAIN low unless said
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Channel gain (dB)
     - 61.72
     - 61.20
     - 59.05
   * - Channel gain, GAIN high (dB)
     - 41.81
     - 41.43
     - 39.09
   * - Chopped gain before the low-pass (dB)
     - 61.87
     - 61.34
     - 59.26
   * - Phase error at fc (deg)
     - +2.2
     - -22.0
     - +25.8
   * - Modulator output at fc against an ideal chopper (dB)
     - -0.68
     - -0.66
     - -0.76
   * - Chopped load, held load, against none (dB)
     - -0.11, -1.11
     - -0.30, -1.19
     - +0.33, -0.76
   * - Biquad f0 (kHz), Q, gain (dB)
     - 226.8, 0.43, 41.6
     - 179.9, 0.42, 42.3
     - 284.5, 0.45, 40.7
   * - MFB stage unloaded f0 (kHz), Q, gain (dB)
     - 211.5, 0.62, 23.2
     - 171.6, 0.61, 22.8
     - 260.3, 0.63, 23.3
   * - MFB output impedance at fc (kOhm)
     - 701
     - 853
     - 567
   * - Low-pass DC gain (dB)
     - -0.15
     - -0.14
     - -0.22
   * - Output -3 dB bandwidth (kHz), limit 3
     - 5.39
     - 3.87
     - 8.04
   * - Input noise at 100 Hz (nV/rtHz); GAIN high
     - 28.84; 30.90
     - 32.29; 34.08
     - 34.00; 37.35
   * - Offset (uV)
     - -0.752
     - -0.063
     - -1.971
   * - Modulator: leakage, spike term (uV)
     - -0.776, +0.024
     - -0.228, +0.165
     - -1.817, -0.154
   * - Modulator: tau (ns), node (pF)
     - 297, 1.49
     - 299, 1.49
     - 298, 1.49
   * - Modulator: charge at the rising and falling edge (aC)
     - -5.5, +6.1
     - -1.4, +5.6
     - -9.9, +6.0
   * - Modulator: node's measured mean (uV); equation less mean
     - -0.698; -0.055
     - -0.007; -0.056
     - -1.911; -0.060

With nominal devices the leakage term is the larger one at every corner.

.. list-table:: Offset under mismatch, 30 fixed-seed samples, 3 sigma about the mean (uV)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - ``offset_mismatch_corners`` (GAIN low; goal +-10)
     - -4.77 to 3.10
     - -2.90 to 2.67
     - -7.76 to 3.54
     - +-20
   * - ``offset_mismatch_corners_gain_high``
     - -9.08 to 6.71
     - -8.87 to 7.91
     - -14.31 to 8.94
     - +-20
   * - ``modulator_offset_mismatch`` (charge equation)
     - -4.57 to 2.98
     - -2.59 to 2.44
     - -7.45 to 3.35
     - +-8
   * - Modulator, node's measured mean
     - -4.39 to 2.91
     - -2.46 to 2.43
     - -7.18 to 3.22
     -
   * - ``baseband_offset_mismatch``
     - -0.68 to 0.60
     - -0.80 to 0.71
     - -1.00 to 0.88
     - +-20
   * - ``baseband_offset_mismatch_gain_high``
     - -6.71 to 5.94
     - -7.87 to 7.04
     - -9.98 to 8.70
     - +-20
   * - ``modulator_offset_check``, every sample
     - -0.16 to +0.02
     - -0.12 to -0.02
     - -0.24 to +0.05
     - +-0.5

The GAIN-low offset meets the goal of 10 uV at every corner, and is widest at fast, where the
modulator term's 3 sigma is -7.45 uV and the baseband term's -1.00 uV. With GAIN high the
baseband term grows tenfold and the total reaches -14.3 uV at fast. The charge equation spreads
the modulator term about 4 % wider than the node's measured mean. The fitted tau
stays between 211 and 376 ns (1.05 to 1.88 pF) over all 90 samples. The 10-sample channel run at
tt (``make channel-mismatch``, before these changes) spread its offset with a standard deviation
of 0.44 uV, against the model's 1.31 uV here; the datasheet sets the two side by side.
