The channel model
=================

``model/`` is a Python model (numpy, scipy) of the chopped channel. It does not simulate the
channel: it runs two short block benches at the corner and mismatch sample of the row, on the
extracted modulator and biquad, and forms the channel's gain, offset, noise and bandwidth from
what they measure. ``signoff/sicchop.toml`` runs it as the command bench ``model``
(``python3 -m model``) for the rows ``offset_mismatch``, ``offset_mismatch_stretch``,
``offset_mismatch_gain_high``, ``bandwidth``, ``modulator_offset_mismatch``,
``baseband_offset_mismatch`` and ``baseband_offset_mismatch_gain_high``, and the bench
``agreement`` (``python3 -m model.agreement``) holds its gain against a transistor transient.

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

A run at slow takes about 27 CPU seconds (25 at tt, 22 at fast), against 52 s for the old
modulator bench and 56 s for the old baseband bench that it replaces in the mismatch rows.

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

Two effects that a held-phase AC of the whole chain misses are in this form, and each was worth
about 1 dB at slow: the modulator's output for a DC input (A_k, from the transient) is not the
held-phase response from the source, because the detector's 1 pF sits on the un-chopped side
(the held chain that the old baseband and noise benches used gave 56.4 dB at slow before the
low-pass, against 60.0 dB chopped); and the chopped load on the MFB stage (``chopped_load_db``,
-0.35 dB at slow against the stage unloaded, where the held load would cost about 1.3 dB).
A short transient of the whole chain showed that the held load loses its effect only as the
low-pass input settles, over about 100 us.

Offset
------

The modulator's spikes and leakage move the detector node's mean. In each half period after an
edge, the node's plateau p_i is its mean over the last fifth, and its spike is the node less that
plateau: the charge q_i = A_i / R that the spike drives through the source resistance R =
200 kOhm before the next edge (A_i its area), with peak V_i and time constant tau_i = A_i / V_i,
so that for an exponential spike q_i R = V_i tau_i (1 - exp(-T/(2 tau_i))). The modulator's
offset at the input is

    V_mod = mean(p_i) + R sum over edges of q_i / T

which is the old modulator bench's -R times the mean current through the source. The baseband
path adds the demodulator's mean output, found the same way from the back transient (its
plateaus, which carry the MFB stage's chopped offset, and its spikes into the 2.4 MOhm input
resistor of the low-pass), passed by the low-pass, plus the low-pass's own offset from the held
operating point, referred to the input through the whole gain, with its sign:

    V_lp = V_out,held - G_lp V_dem,held
    V_bb = (G_lp mean(v_dem) + V_lp) / G
    offset = V_mod + V_bb

``modulator_offset_uv`` and ``baseband_offset_uv`` print the two terms; ``demodulator_spike_uv``
and ``lowpass_offset_uv`` print parts of the second. At GAIN high (``gain_pin = 1``) both benches
run with GAIN high: the modulator does not see it, but G falls by about 20 dB, so the baseband
term weighs ten times more.

Noise and bandwidth
-------------------

The noise at the MFB outputs is the biquad's output noise through the held MFB stage plus the
stage's own, folded onto 100 Hz over the odd harmonics with the power weights 8/(pi k)^2
(``model/folding.py``, which ``measure/noise.py`` imports), times G_lp^2, plus the baseband noise
at the output, referred to the input through G. It is an estimate, as in the noise bench. The
noise bench refers its folded noise to the held chain's demodulated gain, which is 3.6 dB below
the chopped gain at slow (56.4 against 60.0 dB), so its figure (36.3 nV/rtHz at slow) reads
higher than the model's 32.7.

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
* The noise of the detector resistance, as in the noise row, and any noise of the chopped load's
  translation.

Figures
-------

The two tables below come from runs of commit f8c2a88, before the biquad's tank was cut to one
unit with a common-mode lead (commit 9816561, design failures document, section "Noise at
1.08 V and 85 C"). On the present design, the clean-clone CI run of commit 01fadc5 gave a model
gain of 61.72, 61.20 and 59.05 dB at tt, slow and fast, against 61.66, 61.23 and 58.97 dB from
the agreement bench's transient (+0.07, -0.03 and +0.08 dB), a bandwidth of 5.39, 3.87 and
8.04 kHz, and 25.6, 29.2 and 29.7 nV/rtHz of noise. Its mismatch rows, 3 sigma about the mean
of 30 samples, were -4.58 to 3.03 uV at tt with GAIN low and -8.94 to 6.69 uV with GAIN high,
-7.18 to 3.22 uV for the modulator at fast, and -1.00 to 0.88 and -9.98 to 8.70 uV for the
baseband path at fast with GAIN low and high. The 10-sample channel run at tt
(``make channel-mismatch``) spread its offset with a standard deviation of 0.44 uV, against the
model's 1.27 uV; the datasheet sets the two side by side.

.. list-table:: Model figures, nominal devices, GAIN low unless said (run of ``signoff sim signoff/sicchop.toml model agreement --samples 0``, and with ``--at gain_pin=1``, on commit f8c2a88)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - From
   * - Channel gain (dB)
     - 61.70
     - 59.83
     - 59.77
     - model
   * - Channel gain, GAIN high (dB)
     - 41.78
     - 40.07
     - 39.80
     - model
   * - Channel gain, transistor transient (dB)
     - 61.65
     - 59.91
     - 59.69
     - transistors (``agreement``)
   * - Model less transistors (dB), limit +-0.5
     - +0.04
     - -0.08
     - +0.07
     - both (``agreement``)
   * - Chopped gain before the low-pass (dB)
     - 61.85
     - 59.97
     - 59.98
     - model
   * - Phase error at fc (deg)
     - -6.4
     - -33.0
     - +19.5
     - model
   * - Modulator output at fc, against an ideal chopper (dB)
     - -0.71
     - -0.75
     - -0.74
     - model (front transient)
   * - Chopped load on the MFB stage, against none (dB)
     - -0.19
     - -0.35
     - +0.22
     - model
   * - Biquad f0 (kHz), Q, gain (dB)
     - 192.4, 0.51, 41.6
     - 151.4, 0.50, 42.3
     - 243.5, 0.52, 40.7
     - fit to the front bench
   * - MFB stage unloaded f0 (kHz), Q, gain (dB)
     - 211.6, 0.62, 23.2
     - 171.6, 0.61, 22.8
     - 260.3, 0.63, 23.3
     - fit to the back bench
   * - MFB output impedance at fc (kOhm)
     - 701
     - 853
     - 567
     - back bench
   * - Low-pass DC gain (dB)
     - -0.15
     - -0.14
     - -0.22
     - back bench
   * - Output -3 dB bandwidth (kHz), limit 3
     - 5.39
     - 3.87
     - 8.04
     - model
   * - Offset, nominal devices (uV)
     - -0.71
     - -0.007
     - -1.91
     - model
   * - Modulator offset (uV); old modulator bench
     - -0.707; -0.706
     - -0.0066; -0.0060
     - -1.914; -1.912
     - model; transistors (``modulator``)
   * - Input-referred noise at 100 Hz (nV/rtHz)
     - 25.7
     - 32.7
     - 28.1
     - model (estimate)

.. list-table:: Mismatch rows, 30 fixed-seed samples, 3 sigma about the mean (``signoff sim
   signoff/sicchop.toml model -j 7``, commit f8c2a88); every figure from the model's benches
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
     - Limit
   * - ``offset_mismatch`` (GAIN low; stretch +-5)
     - -4.61 to 3.06
     -
     -
     - +-20
   * - ``offset_mismatch_gain_high``
     - -9.27 to 7.09
     -
     -
     - +-20
   * - ``modulator_offset_mismatch``
     - -4.40 to 2.92
     - -2.47 to 2.44
     - -7.16 to 3.22
     - +-8
   * - ``baseband_offset_mismatch``
     - -0.71 to 0.64
     - -0.98 to 0.89
     - -0.96 to 0.84
     - +-20
   * - ``baseband_offset_mismatch_gain_high``
     - -7.04 to 6.35
     - -9.61 to 8.77
     - -9.51 to 8.38
     - +-20

The samples draw other mismatch than the old modulator and baseband benches did (each deck
draws its own), so the figures differ from theirs by the spread of 30 samples: the old modulator
bench gave -6.3 uV at fast, where the model gives -7.16. The old baseband bench referred its
output to the held chain's gain, 3.6 dB low at slow, and gave 10.9 uV at fast with GAIN high.
Spread of the offset (sigma, uV), for the datasheet beside the transistor run of
``make channel-mismatch`` (``tools/channel_spread.py build/channel-mismatch``): 1.28 at tt, GAIN
low; 2.73 at tt, GAIN high.
