Wake-up sequencer
=================

The sequencer (``rtl/sequencer.sv``) wakes the channel from power-down. EN is the inverse of
PD with no clock in its path, so the bias starts as soon as PD falls even if CLK is not running
yet. Everything else runs from CLK behind a two-flop synchroniser that PD resets
asynchronously. Once the synchroniser has let go, a counter holds RST high for 16 chop cycles
and raises READY after 160. CHOP is CLK passed through a clock gate whose latch PD clears, so
it never produces a short first pulse. GAIN passes three flops to GAINQ. A change of GAIN
drops READY at once, and the count restarts on the edge where GAINQ takes the new value.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - 200 kHz chop clock. It must run whenever PD is low.
   * - PD
     - input
     - Power-down, active high, asynchronous. It must be high while VDD ramps.
   * - GAIN
     - input
     - Gain select, asynchronous.
   * - EN
     - output
     - Bias enable, the inverse of PD.
   * - RST
     - output
     - Filter reset, high in power-down and for the first 16 counted cycles.
   * - CHOP
     - output
     - Gated chop clock for the modulator and the demodulator, low in power-down.
   * - GAINQ
     - output
     - GAIN after three CLK flops, low in power-down.
   * - READY
     - output
     - High once the output is valid after wake-up or after a GAIN change.

Wake-up timing
--------------

Counting the rising edges of CLK after PD falls, the outputs move as in the table below. With a
5 us period and PD falling at a random point of the cycle, edge k falls between 5(k-1) and 5k us
after PD.

.. list-table::
   :header-rows: 1

   * - Output
     - Event
     - Rising CLK edge after PD falls
     - Time after PD falls (us)
   * - EN
     - rises
     - none, it follows PD
     - 0
   * - CHOP
     - first pulse
     - 3
     - 10 to 15
   * - RST
     - falls
     - 18
     - 85 to 90
   * - READY
     - rises
     - 162
     - 805 to 810

A GAIN change behaves the same way from the change itself. READY falls within the same
simulation step (it compares GAIN with GAINQ directly), GAINQ takes the new value on the
third rising edge, and READY returns on the 163rd rising edge after the change, 160 cycles
after GAINQ. RST is not
raised again, so the filters keep their state. When PD rises every output goes to its
power-down value at once, without waiting for CLK.

Verification
------------

The self-checking testbench (``tests/rtl/sequencer_bench.sv``) runs the RTL beside a cycle model
(``tests/rtl/sequencer_model.sv``) which counts edges since PD fell and cycles since the last
GAINQ change. Every output of the two is compared 1 ns after each CLK edge, each PD edge and
each GAIN edge. The testbench first runs the directed cases (EN with CLK stopped, the 18 and 162
edge counts from PD, the 163 from a GAIN change, a GAIN change in the middle of a cycle, PD
clearing everything at once), then 100 wake-ups from a fixed seed. These mix power-downs shorter
than half a cycle, of a few cycles, of up to 300 cycles and with CLK stopped, runs of 1 to 500
cycles, and GAIN changes and short GAIN glitches at random phases. In that run READY rose 22
times and a GAIN change dropped it 14 times. PD and GAIN never move within 20 ns of a CLK edge,
because the RTL and the model would race there in the simulator. A metastable synchroniser is
not modelled.

The reset test (``tests/rtl/sequencer_reset.sv``) powers up four copies from unknown state: PD
high with CLK running, PD high with CLK stopped high, PD unknown for 1 us with CLK stopped low
(both clocks start 100 us later), and PD low with CLK running followed by one PD pulse of 0.6 us.
From 1 ns after PD first rises it samples every output every 50 ns and 1 ns after every input
edge, through a wake-up, a GAIN change and a final power-down, and counts every X or Z bit.

The same testbench also runs on the routed netlist (``6_final.v`` from ``make flow``) with the
kit's Verilog cell models and no delays. Icarus does not accept the timing paths of those
models, so the bench writes a copy without their specify blocks and ties each flop's
``delayed_`` pins to the pins themselves. The compares 1 ns after each edge miss a glitch that
lasts zero time, so the testbench also counts every READY pulse shorter than a chop period in
which the model's READY never went high (``ready_pulses``). The bench fails if the netlist or
the cell models are missing.

All three run in Icarus as the ``logic`` bench (``python3 -m measure.logic``), which compiles
them with ``iverilog -g2012`` in its run folder. A run takes 3.3 s of CPU.

.. list-table:: ``signoff sim signoff/sicchop.toml logic`` at commit 29083b4
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - failures
     - 0
     - 0
   * - checks
     - 157406
     - at least 100
   * - reset_unknowns
     - 0
     - 0
   * - gate_failures
     - 0
     - 0
   * - gate_ready_pulses
     - 0
     - 0

The planted fault ``ready_count_short`` (``tests/faults/ready_count_short.patch``) makes the
count compare one short, so READY rises on edge 161. On a patched copy the RTL run of the same
bench printed 38 failures. Without the PD clear on the clock-gate latch, the reset test counts
2100 unknown CHOP samples in the copy whose CLK is stopped high.

READY hazards and their repair
------------------------------

A glitch on READY tells the reader that the output is valid while it is not. The first RTL had
two hazards. It compared the count with 160 combinationally, and on the 127 to 128 step every
count bit changes, so a skew between the count flops could show 160 for a moment. It also
cleared the count on the same edge where GAINQ took a new GAIN value. When the count had reached
160 before a GAIN change, READY saw the equality of GAIN and GAINQ rise through one gate while
the compare fell through several. In the delay-free netlist run described above, the routed
netlist of that RTL gave 8 READY pulses of zero width on such edges.

We now register the compare. ``counted`` is a flop that rises on the edge where the count
reaches 160, so READY rises on the same edge as before after a wake-up. A third GAIN flop
(``gain_sync``) lets the count and ``counted`` clear one edge before GAINQ moves and stay clear
on the GAINQ edge, so GAINQ never changes while ``counted`` is high. READY after a GAIN change
therefore comes one cycle later (edge 163), still 160 cycles after GAINQ. It still falls with
GAIN itself, ahead of the synchroniser.

On a scratch copy of the first RTL with its own routed netlist and reference model, the
current ``logic`` bench printed ``gate_ready_pulses = 8`` and 2 failures in the RTL and in the netlist run (the
directed GAINQ and READY edge counts of the new timing). The repaired RTL gives 0 in both.

Implementation
--------------

``make flow`` runs the sequencer through the stock OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2) with ``flow/run.sh``, into ``build/flow``. Synthesis reads the RTL with
read_slang. The flow repairs timing at the slow and fast library corners together, with a
hold margin of 0.1 ns. The SDC (``flow/sequencer.sdc``) puts a 5000 ns clock on CLK with 5 %
derate early and late, 1 ns of setup and 0.05 ns of hold uncertainty, and 20 % of the period as
output delay. PD and GAIN are false paths,
because every register that PD releases is either a synchroniser's first stage or held in
reset by the synchroniser for two more cycles, and GAIN reaches only its synchroniser and READY.
Fill cells go in before detailed routing, so the router's DRC count includes them. After the
flow, ``flow/corner_slack.tcl`` times the routed design with one library corner loaded at a
time and the parasitics from OpenRCX, and ``flow/write_cells.tcl`` writes the netlist with
every placed cell for the supply bench.

The ``flow`` bench (``python3 -m measure.flow``) reads the router's DRC and antenna counts, the
final slew, capacitance and fanout violators and both corner reports. The figures below come
from ``make flow`` at commit 29083b4 (about 60 s of CPU) and ``signoff sim
signoff/sicchop.toml flow``.

.. list-table:: Routed sequencer
   :header-rows: 1

   * - Figure
     - Result
   * - Die, core (um)
     - 107.5 x 107.5, 72.0 x 68.0 (18 rows)
   * - Standard-cell area (um2)
     - 1479
   * - Cells (without fill)
     - 86, of which 16 registers, 12 clock buffers and inverters and 3 hold delay cells
   * - Fill cells
     - 958
   * - Routing DRC, antenna, slew, capacitance and fanout violations
     - 0
   * - Worst setup slack, slow / fast (ns)
     - 1498.1 / 1498.6
   * - Worst hold slack, slow / fast (ns)
     - 0.366 / 0.126

The worst hold path at both corners is the RST flop's enable loop back onto itself. The flow's
``make lvs`` fails as installed and was not run, and no KLayout DRC deck was run on the routed
GDS.

Supply current
--------------

In every other bench the channel's sequencer is the RTL in d_cosim, which draws no current. The
supply bench (``measure/supply.py``) therefore runs two decks at each corner on the same pin
waveforms: the channel with its d_cosim sequencer, and the routed netlist as kit cells
(``build/rtl/sequencer.spice``, which ``make flow`` writes with ``tools/verilog_spice.py``,
fill cells included) with a supply of its own, its outputs loaded by the inverters they drive in
the cells. The bench adds the two currents. CLK keeps running through power-down, as the bench
drives it, so the sequencer's share of ``pd_ua`` holds its clock tree as well as its leakage.

.. list-table:: ``signoff sim signoff/sicchop.toml supply`` at commit f1c7da1 (86 cells)
   :header-rows: 1

   * - Corner
     - Sequencer in power-down (nA)
     - pd_ua (uA)
     - power_uw (uW)
   * - tt
     - 136
     - 0.142
     - 40.8
   * - slow
     - 107
     - 0.108
     - 24.5
   * - fast
     - 856
     - 0.986
     - 68.1

The limits are 1 uA for ``pd_ua`` at every corner and 60 uW for ``power_uw`` at tt, so the power
at fast is printed but not judged. Note that at fast (ff, 1.32 V, 85 C) ``pd_ua`` has only 1.4 %
left, and the cells give 87 % of it. In a run of the 74-cell netlist alone in power-down,
holding CLK low cut their current from 113 to 13 nA at tt but only from 724 to 638 nA at fast,
so at fast the cells' leakage, not the clock, makes up most of their share. Fewer clock buffers
and hold cells are the first place to look for margin. In one deck with the channel, the cells
made the bench 14 to 15 minutes of one core at each corner, because every edge inside them
stepped the whole channel too. Apart, the channel takes about 2.5 minutes and the cells, on a
shorter power-down and run, about 1.5.
