ricbo datasheet
===============

ricbo is one 256-bit bank (16 rows of 16 bits) of a 6T SRAM on the SKY130 1.8 V bulk
devices (nfet_01v8, pfet_01v8), for the packet buffer of a 2.4 GHz radio SoC. Its
production test finds weak bits at 1.62 V and 25 C with a capacitively boosted word line,
in place of a hot retest at 125 C. A cell whose read SNM at the field worst case (1.62 V,
125 C) is low flips when its row is read with the word line lifted about 300 mV above VDD,
and the next normal read of the row shows it. A self-test controller writes the pattern,
stresses and reads every row, and returns a 16-bit row fail map.

Design
------

The macro holds five blocks on one supply:

- the array, 16 x 16 cells of two half-cells each (pull-up 0.42/0.5, pull-down 1/0.5,
  pass gate 0.5/0.5), with a replica column of 16 cells, two of which discharge the
  replica bitline in a read;
- the row decoder, two 2-to-4 predecoders and 16 row NAND2 gates, with WLEN gated in;
- the word-line core, the booster (MP_NORM, MP_TEST, Cc of 5 and Cb of 17 equal
  cap_mim_m3_1 units, a delay line with two taps, the kick inverter) and the 16 word-line
  drivers on the floating supply VDDWL;
- 16 columns, each with its D flip-flop, clocked precharge, static test clamp and write
  driver;
- 16 latch-type sense amplifiers behind PMOS isolation devices, whose feet SAE drives
  directly, each with an SR latch that holds Q and opens only while GATE_B is low.

The control block captures A, WE, TEST and D in rising-edge flip-flops and derives WLEN,
PRE_N, CLAMP_N, SAE, GATE_B, ISOLATE, WREN and the word-line turn-off (WLOFF). SAE and
GATE_B each have one driver for all 16 amplifiers. No feedback amplifier or
self-biased block exists in the macro, so no stability or start-up row applies. The sense
amplifier is regenerative and clocked.

The word-line core, the column strip and the sense amplifier are drawn (layout/, from the
kit's device generators). The core and the column strip are simulated from their extracted
netlists in every bench that holds them. The sense amplifier is signed off alone from its
extracted netlist, and the macro's benches still simulate its schematic, which carries
the drawn fingers, dummies and junctions (see Pending).

.. image:: ricbo_wlcore_layout.png
   :alt: layout of the word-line core

Drawn column blocks
-------------------

Both strips are 6.2 um wide, the bitcell's width, and tile by abutment under the array,
the column strip first. BL and BLB run on metal2 at the bitcell's positions, through the
column strip and into the amplifier strip as far as its isolation pair. The control nets
cross each strip as full-width metal3 straps.

.. list-table::
   :header-rows: 1
   :widths: 18 16 12 54

   * - Block
     - Size (um)
     - Area (um2)
     - Contents
   * - ricbo_column
     - 6.2 x 11.7
     - 72.5
     - data flop in one row, test clamp of 20 um a bitline in eight fingers across the
       strip, write driver and precharge under the bitlines
   * - ricbo_senseamp
     - 6.2 x 28.99
     - 179.7
     - isolation and latch PMOS pairs at the top, latch NMOS pair as a two-row
       cross-quad (1 um fingers, a dummy at each end), foot, SR latch and Q buffer below

.. image:: ricbo_column_layout.png
   :alt: layout of the column strip

.. image:: ricbo_senseamp_layout.png
   :alt: layout of the sense amplifier

The amplifier's systematic offset, from its extracted netlist with nominal devices under a
read's conditions (final bracket 0.09 mV wide), is 0.23 to 0.36 mV at four corners and
2.31 mV at ss, against at most 2.0 mV and a random offset sigma of 13.5 to 18.2 mV (whole
CI run of commit 5a3a781). The ss figure is not met: it was 0.154 mV with the read path
before the word-line turn-off repair widened its saeb nfet and WLOFF driver, so the
offset turns with the SAE edge (signoff/pending). SBL and SBLB extract at 6.6915 and
6.6914 fF, and 0.1 fF more on SBL alone would move the offset by 3.7 to 4.8 mV. The clamp
holds the pulled bitline 16.2 to 22.0 mV below VDD over a test read with the far word line
at VDD + 350 mV (column bench, extracted strip, the column's own worktree run of the same
layout), while the screen lifts the word line 278.1 to 295.2 mV above VDD. In the macro's
test read at ss and fast_n_slow_p the bitlines sat 15.4 and 19 mV below VDD in the
stress window (boost deck with the bitlines saved, scratch runs).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -40 to 125 C
   * - CLK
     - input
     - 50 MHz; the rising edge starts a cycle
   * - WE
     - input
     - 1 writes D to row A, 0 reads row A
   * - TEST
     - input
     - 1 makes a read a boosted stress read; allowed at 1.62 V only
   * - A[3:0]
     - input
     - row address
   * - D[15:0]
     - input
     - write data
   * - Q[15:0]
     - output
     - read data, held until the next normal read

Normal operation
----------------

While CLK is low the bitlines and the replica bitline are precharged and every word line
is low. The rising edge of CLK captures A, WE, TEST and D and ends the precharge.

- Read. WL[A] and the dummy word line rise together. Two replica cells pull the replica
  bitline down, and when it crosses the trip inverter SAE fires the sense amplifiers,
  ISOLATE closes their isolation devices and the word-line turn-off pulls WL[A] low, all
  three stages from the replica bitline. Q changes only in a read and holds its word
  until the next one. Q is undefined from power-up until the first normal read.
- Write. The write driver of each column pulls BL or BLB low according to D, and WL[A]
  stays high until the falling edge.

Inputs should be launched on the falling edge of CLK, which gives half a period of setup
and of hold at the macro's flip-flops.

Test mode
---------

A read with TEST = 1 is a stress read. A static clamp holds every bitline at VDD for the
whole cycle, and WL[A] rises as in a read. Tap 1 of the delay line turns MP_TEST off once
WL[A] has settled, and tap 2 lifts the bottom plate of Cc, which raises VDDWL and WL[A] by
about VDD Cc/Ctot until the falling edge. SAE does not fire and Q is unchanged. The next
normal read of the row shows whether a cell flipped. TEST is ignored on writes.

During the stress window the clamps hold the 16 bitline pairs at VDD against the boosted
cells of the row, so the macro draws a steady current: 1.266 mA averaged over the window
at ss, 1.62 V, 25 C, with the same peak (boost bench, extracted core; every corner in the
results below). The tester's supply must hold the macro's VDD within 10 mV of 1.62 V at
that current. With 5 Ohm in series (6.3 mV of drop) the boost at ss falls by 5.8 mV to
289.1 mV at its lowest, still above the 260 mV floor (note "Crossing corners and input
edges").

Test mode is specified at 1.62 V only. At higher supply the same ratio lifts the word
line past the 1.98 V ceiling of the 1.8 V oxide: ``make test-overstress`` records the
word-line peak with TEST at tt as 2.124 V at 1.8 V and 2.335 V at 1.98 V (boost bench,
extracted core, note "Crossing corners and input edges").

.. image:: plot_boost.png
   :alt: WL15 and VDDWL in a test read

Self-test controller
--------------------

rtl/ricbo_bist.sv runs one pass for each start: it writes the checkerboard (0x5555 in even
rows, 0xAAAA in odd rows), or its inverse when pattern is 1, to the 16 rows, then gives
each row a test read followed by a normal read, and sets the row's fail bit if Q differs
from the written word. A pass is 48 cycles. A cell is weak in one stored state only, so a
test program runs pattern 0 and then pattern 1. Fail bits accumulate over passes until
reset, and one map then covers both stored states. The controller asserts TEST only during
a pass.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the macro's CLK
   * - rst_n
     - input
     - asynchronous reset, active low; clears the fail map
   * - start
     - input
     - sampled on the falling edge while idle; starts a pass
   * - pattern
     - input
     - 0 checkerboard, 1 inverse, taken at start
   * - q[15:0]
     - input
     - the macro's Q, sampled on the falling edge after each read
   * - a[3:0], we, test, d[15:0]
     - output
     - the macro's A, WE, TEST and D, launched on the falling edge
   * - fail_map[15:0]
     - output
     - one bit a row, set by a mismatch
   * - done
     - output
     - high from the end of a pass until the next start or reset

We verify the controller twice. An Icarus testbench (bist_rtl) runs both patterns around a
Verilog model of the macro with injected weak cells, and a reset test counts unknown
outputs. The co-simulation (bist_cosim) runs the checkerboard pass with the whole macro as
transistors in ngspice, the controller in d_cosim as a Verilator library with bridges of
30 ps into kit buffers, and one cell skewed as in the weak-cell bench at row 5, column 6,
where the checkerboard stores its weak state. The expected map is then 0x0020.

The controller is synthesised and routed by the kit's stock OpenROAD flow on sky130hd
(flow/bist_flow.py), timed at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C)
Liberty corners with a 5 % derate.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - clock period
     - 20 ns (50 MHz)
   * - input launch
     - falling edge of CLK
   * - read access, rising CLK to valid Q, ss, 1.62 V
     - at most 4.0 ns
   * - stress window in a test read
     - from about 0.5 ns after VDDWL passes VDD + 0.1 V to the falling edge

Results
-------

Every figure below comes from one whole run of ``.ci/run`` (``make test``) on a fresh
clone of commit 5a3a781 with an empty HOME, and a range spans the five corners (tt, ss,
ff, fast_n_slow_p, slow_n_fast_p). "Extracted core" means that the word-line core and the
column strip were simulated from their extracted layouts and every other block from its
schematic
(transistors with junction areas, and wire loads estimated from the drawn bitcell on every
net that crosses the array and on each Q pin). Every whole-macro transient had steps of at
most 5 ps over each sense firing and 50 ps over each stress window's opening, from
breakpoint combs placed by a probe read of the same run, with device bypass, and the
convergence table below shows its figures holding at half the step.
"Model" figures come from the screening model, whose parameters come from block runs of
the schematic cells and the extracted core at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 34 16 22 12 16

   * - Row
     - Specification
     - Figure
     - Bench
     - Source
   * - checkerboard and inverse read back, every corner
     - 512 bits
     - 512 at every corner
     - march
     - extracted core and column
   * - supply current, 1.8 V, 50 MHz, tt, 25 C
     - <= 150 uA
     - 149.65 uA with the amplifier's schematic and each Q on a flip-flop input and its
       8 fF estimate; not met with the drawn amplifier (183.7 uA, pending) (march of 65
       cycles; the figure averages cycles 17 to 48, which alternate write and read, with D
       held through reads and the input pins charged from the bench's own supply)
     - march
     - extracted core and column
   * - read access, ss, 1.62 V, -40 and 125 C
     - <= 4.0 ns
     - 2.510 ns at -40 C, 2.350 ns at 125 C
     - access
     - extracted core and column
   * - bitline split at SAE over offset sigma
     - >= 6
     - 9.48 (ss) to 16.53 (ff); offset sigma 13.47 to 18.16 mV referred to the bitlines
       under the read's own conditions
     - sense_margin
     - extracted core and column
   * - field read SNM mean - 3 sigma, 200 cells
     - >= 60 mV
     - 276.6 to 357.7 mV
     - snm_mismatch
     - schematic cells
   * - Pearson r, boosted against field SNM
     - >= 0.9 (0.95 stretch)
     - 0.9837 to 0.9888
     - snm_mismatch
     - schematic cells
   * - field mean - boosted mean
     - >= 45 mV
     - 68.9 to 77.4 mV
     - snm_mismatch
     - schematic cells
   * - boost above VDD, 1.62 V, 25 C
     - 260 to 350 mV
     - 278.1 to 292.6 mV (lowest), 279.1 to 295.2 mV (highest)
     - boost
     - extracted core and column
   * - boosted word-line peak
     - <= 1.98 V
     - 1.900 to 1.917 V
     - boost
     - extracted core and column
   * - skewed cell's field SNM
     - < 30 mV
     - 17.5 mV
     - weak_cell
     - schematic cell
   * - skewed cell flips, neighbours keep
     - 1 and 0
     - 1 and 0 at every corner
     - weak_cell
     - extracted core and column
   * - weak cells detected
     - >= 90 %
     - 100 % at every corner (95 % lower bound 99.79 %, 1294 to 1557 effective weak samples)
     - model
     - model
   * - overkill
     - <= 2 %
     - 0 % (0 of 2000 plain draws, 95 % upper bound 0.15 %)
     - model
     - model
   * - model against transistors, field SNM mean
     - <= 10 mV
     - 2.3 to 4.6 mV
     - model
     - model and schematic cells
   * - model against transistors, boost
     - <= 20 mV
     - 2.4 to 5.0 mV
     - model
     - model and extracted core
   * - row fail map from the controller in d_cosim
     - 16 bits right
     - 16 at every corner (map 0x0020)
     - bist_cosim
     - extracted core and column
   * - controller testbench failures, unknown outputs after reset
     - 0 and 0
     - 0 and 0
     - bist_rtl
     - RTL (Icarus)
   * - controller setup and hold slack, 5 % derate
     - >= 0 ns
     - 3.353 ns and 0.108 ns
     - bist_flow
     - routed netlist (OpenROAD)
   * - routing violations
     - 0
     - 0
     - bist_flow
     - routed layout (OpenROAD)
   * - core boost, drawn core alone
     - >= 260 mV
     - 277.2 to 293.0 mV (the core's own worktree run of the same layout)
     - wlcore (core's own configuration)
     - extracted core

Beside the rows, sense_margin gives at every corner the split at SAE (172.1 to
222.6 mV), the split at the latch's inputs as SAE crosses VDD/2 (95.2 to 138.8 mV, at
least 0.55 of the bitline split) and the lowest bitline of a normal read (1.294 to
1.576 V). The word line is below 10 % of VDD 115.1 ps after SAE at ss and -40 C (at most
150 ps, checked by the access bench) and 153.2 ps at 125 C. A test read draws 1.26 to
1.63 mA from VDD over its stress window, with a peak no higher than its mean (boost
bench, every corner). The march reads 512 of 512 bits at all six crossing corners with the
drawn column (note "Crossing corners and input edges", outside CI). The weak cells of
this design sit far out in the model, so detection (100 %) and overkill (0 %) say little
about margin.

The macro's configuration and the column's ended SIGNOFF PASS in that run, with both
planted faults of the macro caught (Cc drawn as one unit, model_detection; the fail bit
on the neighbouring row, bist_bench) and the column's (a BL clamp drain left floating,
droop row). The amplifier's configuration failed on its offset at ss (Drawn column
blocks, above), and the run stopped before the core's configuration, which passed with
both of its faults in its own worktree run of the same layout.

Convergence
-----------

Each whole-macro figure was run at its step and again at half of it (the fine teeth and the
loose bound both halved): the step from the run above, the half step from ``signoff sim``
on commit 2a5f3d7, whose decks are those of 12d956d (extracted core). The design failures
note ("CI time") has the same figures beside those of the decks before device bypass and
the narrower combs.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Step
     - Half step
   * - march, tt
     - bits_correct, idd_ua
     - 512, 134.00 uA
     - 512, 134.02 uA (+0.01 %)
   * - access, ss, -40 C
     - access_ns
     - 2.464 ns
     - 2.4574 ns (-0.27 %)
   * - weak_cell, tt
     - weak_flips, neighbour_flips
     - 1, 0
     - 1, 0
   * - bist_cosim, tt
     - map_bits_correct
     - 16
     - 16
   * - sense_margin, ss
     - split_sigmas
     - 15.882
     - 15.772 (-0.69 %)

Pending
-------

signoff/pending holds these rows, and CI prints them:

- ci_time: the whole CI took 202.6 CPU minutes up to its stop in the run above (177.2 in
  the last release), against a budget of 150, after five recorded attempts (design
  failures note, "CI time"). A 2-core machine would take about half of that, inside CI's
  120 minutes.
- make_time: ``make`` (the march at tt) took 8.4 to 11.0 CPU minutes against 8.
- senseamp_in_macro: the macro still simulates the amplifier's schematic, because with
  its extracted netlist the march at tt drew 183.7 uA and the latches at ss regenerated
  past the fine-step span.
- The amplifier's systematic offset at ss (2.31 mV against 2.0) and its planted fault,
  which cannot be judged while the row fails without it.

Every row of the macro's specification is met with the amplifier's schematic. With the
drawn amplifier the supply current is not met (183.7 uA against 150, senseamp_in_macro).

Plots
-----

The plots are written by doc/plots.py from the run folders of the same run (``make
plots``).

.. image:: plot_butterflies.png
   :alt: field and boosted butterflies

.. image:: plot_correlation.png
   :alt: boosted against field read SNM

.. image:: plot_model.png
   :alt: the model's SNM distributions
