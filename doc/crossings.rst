Crossing corners and input edges
================================

The locked corners pair slow transistors with high resistance and capacitance at 1.62 V
and -40 C, and fast transistors with low resistance and capacitance at 1.98 V and 125 C.
The specification's ranges allow other combinations, and we ran each block's shortest
bench once at six of them, outside CI. We also swept the input edges about the falling
clock edge, ran the weak cell with its skew on the right half-cell, and ran the march with
one column written inverted.

Each section names its runs and says which parts were extracted. In short: the drawn
core is simulated from its extracted netlist wherever a bench holds it, and every other
block is schematic (transistors with junction areas and estimated wire loads).

Crossing corners
----------------

The corners are defined in crossings/ricbo_crossings.toml, which includes the sign-off
configuration and adds these corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_nominal_rc
     - ss
     - 1.62 V
     - -40 C
     - nominal
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 125 C
     - nominal
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 125 C
     - high
   * - fast_n_slow_p_cold
     - sf (fast NMOS, slow PMOS)
     - 1.62 V
     - -40 C
     - nominal
   * - slow_n_fast_p_hot
     - fs (slow NMOS, fast PMOS)
     - 1.62 V
     - 125 C
     - nominal

The last two are the locked skew corners at their other temperature end (R6 in the
design review).

``make crossings`` runs every bench at every corner, two at a time, with
``signoff sim crossings/ricbo_crossings.toml BENCH --corner NAME``, and keeps each run's
printout, folder and exit code in build/crossings/. A bench whose rows name a supply and
temperature runs there, as a whole run does at the locked corners:

- boost and wlcore at 1.62 V and 25 C (``--at vdd=1.62 --at temp=25``), which also keeps
  TEST at the only supply where test mode is allowed.
- snm_mismatch at 1.62 V and 125 C for its field population (``--at vdd=1.62 --at
  temp=125``), with its own boosted population at 25 C.
- access at 1.62 V and both -40 and 125 C, which signoff takes from the read_access row
  by itself.
- sense_offset, which has no row, at the corner's own supply and temperature.
- march, at the two skew crossings only, at the corner's own supply and temperature.

The cold and hot ends of the crossings therefore reach the access and sense-amplifier
benches, and the other benches take the crossing's transistors and passives.

A failed run prints FAILED with its exit code as soon as it ends, the other runs go on,
and the target then prints every run's figures and row verdicts and fails.

The runs recorded here used the cells and bench decks of commit 2f4d8b5 (some were made
from the working tree just before it was committed, with the same cells and decks): the
SAE driver at 2/4 um, every whole-macro transient bounded at 0.05 ns steps (see the
design failures note, "Sense latch resolved at coarse time steps"), and the drawn core. Every bench that holds
the core (wlcore, boost, access, march, and the core run inside snm_mismatch) simulated
its extracted netlist (Magic extraction of build/layout/ricbo_wlcore.gds). The array, the
columns, the sense amplifiers, the control block and the decoder are schematic. The
sense_offset bench holds no core, and its figures are from the schematic amplifier.

The runs were made one target at a time (``make build/crossings/BENCH.CORNER.status``)
rather than by one ``make crossings``: three runs made four at a time beside other runs
were killed by the kernel for want of memory (access at ff_rc_high, sense_offset at both
skew crossings) and were made again, and the march runs were made again after the step
bound. Each figure below is from the last run of its bench at its corner.

Results
-------

The boost benches meet boost_low, boost_high and boost_ceiling at every crossing on the
extracted core. The lowest boost is at ss_rc_low, the crossing of R10 in the design
review, with 278.0 mV on the core bench and 278.9 mV on the whole macro, 18 mV above the
260 mV floor.

.. list-table:: Word-line boost at 1.62 V and 25 C, extracted core (mV, V for the peak)
   :header-rows: 1

   * - Corner
     - wlcore core_boost
     - boost boost_low
     - boost boost_high
     - boost wl_peak_v
   * - ss_cold_nominal_rc
     - 287.1
     - 288.5
     - 289.9
     - 1.911
   * - ff_hot_low_vdd
     - 289.7
     - 289.7
     - 291.2
     - 1.912
   * - ss_rc_low
     - 278.0
     - 278.9
     - 280.1
     - 1.901
   * - ff_rc_high
     - 297.8
     - 298.0
     - 299.4
     - 1.920
   * - fast_n_slow_p_cold
     - 285.9
     - 287.6
     - 289.0
     - 1.910
   * - slow_n_fast_p_hot
     - 291.1
     - 291.0
     - 292.1
     - 1.913
   * - Limit
     - >= 260
     - >= 260
     - <= 350
     - <= 1.98

The 200-cell population meets every SNM row at every crossing, the stretch row on
Pearson r included. Its cells hold no kit resistor or capacitor, so the field figures
depend on the transistors alone, and the passives move only the boost that the
population takes from the core bench. Because the field population runs at 125 C, the
two skew crossings repeat the locked skew corners here.

.. list-table:: Cell population, 200 cells, field at 1.62 V and 125 C, boosted at 25 C with the extracted core's boost
   :header-rows: 1

   * - Corner
     - field mean - 3 sigma (mV)
     - Pearson r
     - field mean - boosted mean (mV)
     - boost used (mV)
   * - ss_cold_nominal_rc
     - 334.6
     - 0.9839
     - 74.6
     - 286.9
   * - ff_hot_low_vdd
     - 302.7
     - 0.9883
     - 72.8
     - 289.7
   * - ss_rc_low
     - 334.6
     - 0.9843
     - 71.8
     - 277.9
   * - ff_rc_high
     - 302.7
     - 0.9880
     - 75.4
     - 297.8
   * - fast_n_slow_p_cold
     - 276.6
     - 0.9854
     - 70.0
     - 285.9
   * - slow_n_fast_p_hot
     - 357.7
     - 0.9860
     - 78.4
     - 291.1
   * - Limit
     - >= 60
     - >= 0.9 (0.95 stretch)
     - >= 45
     -

Read access stays under 2.3 ns against the 4.0 ns limit. The read_access row is locked
at the ss corner only, so these figures are compared with it as a guide.

.. list-table:: Read access at 1.62 V, extracted core, 0.05 ns steps (ns)
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
   * - ss_cold_nominal_rc
     - 2.265
     - 2.202
   * - ff_hot_low_vdd
     - 1.557
     - 1.528
   * - ss_rc_low
     - 2.268
     - 2.202
   * - ff_rc_high
     - 1.557
     - 1.528
   * - fast_n_slow_p_cold
     - 1.990
     - 1.801
   * - slow_n_fast_p_hot
     - 1.838
     - 1.873

The sense amplifier's offset sigma stays between 8.75 and 9.51 mV. The bench drives the
amplifier from its own bitline resistors and capacitors, not the kit's, so the two ss
corners give the same figures. No row is set on this bench. The bitline split over offset
sigma is judged by sense_margin, below.

.. list-table:: Sense amplifier, 100 instances, at the corner's own supply and temperature, schematic
   :header-rows: 1

   * - Corner
     - offset sigma (mV)
     - worst offset (mV)
     - resolve (ps)
     - SAE to Q (ps)
     - firing charge (fC)
   * - ss_cold_nominal_rc
     - 8.95
     - 26.9
     - 204
     - 483
     - 73.4
   * - ff_hot_low_vdd
     - 9.28
     - 28.6
     - 139
     - 321
     - 87.7
   * - ss_rc_low
     - 8.95
     - 26.9
     - 204
     - 483
     - 73.4
   * - ff_rc_high
     - 9.51
     - 28.7
     - 104
     - 244
     - 116.8
   * - fast_n_slow_p_cold
     - 8.75
     - 26.0
     - 174
     - 417
     - 72.8
   * - slow_n_fast_p_hot
     - 9.41
     - 28.7
     - 167
     - 394
     - 84.4

The march ran at the two skew crossings, at their own supply and temperature, on
commit 4367aa5 (the cells of 2f4d8b5, extracted core, 0.05 ns steps). At
slow_n_fast_p_hot it read 512 of 512 bits. At fast_n_slow_p_cold it read 496: the read
of row 10 at cycle 36 gave the previous read's word in all 16 columns, and Q kept it into
the next write (16 bits moved between reads). The supply current printed at these
corners is a guide only, because the row is locked at tt.

.. list-table:: March at the skew crossings, extracted core, 0.05 ns steps
   :header-rows: 1

   * - Corner
     - bits read back correct
     - Q bits moved between reads
     - supply current (uA)
   * - fast_n_slow_p_cold (sf, 1.62 V, -40 C)
     - 496 of 512
     - 16
     - 126.7
   * - slow_n_fast_p_hot (fs, 1.62 V, 125 C)
     - 512 of 512
     - 0
     - 158.7

``make crossings`` fails on both march runs: on the missed bits at fast_n_slow_p_cold,
and at slow_n_fast_p_hot because ``signoff sim`` judges the supply-current row at the
corner it runs, where 158.7 uA is over 150 uA.

The bitline split at SAE and the weak-cell screen were run later, with the cells and decks
of commit eb34aef (``signoff sim crossings/ricbo_crossings.toml sense_margin`` and
``weak_cell``, three runs at a time, extracted core, 0.05 ns steps). sense_margin runs at
the corner's own supply and temperature, and weak_cell at 1.62 V and 25 C, the condition
of its rows, after its skew search at 125 C. Both meet their rows at every crossing. The
lower bitline of a normal read falls furthest at the cold crossings (0.427 V at
fast_n_slow_p_cold).

.. list-table:: Bitline split at SAE over the offset sigma of 100 amplifiers, extracted core
   :header-rows: 1

   * - Corner
     - split (mV)
     - offset sigma (mV)
     - split over sigma
     - bitline minimum (V)
   * - ss_cold_nominal_rc
     - 414.1
     - 8.952
     - 46.3
     - 0.487
   * - ff_hot_low_vdd
     - 318.2
     - 9.280
     - 34.3
     - 0.847
   * - ss_rc_low
     - 412.5
     - 8.952
     - 46.1
     - 0.488
   * - ff_rc_high
     - 432.5
     - 9.509
     - 45.5
     - 1.000
   * - fast_n_slow_p_cold
     - 431.3
     - 8.753
     - 49.3
     - 0.427
   * - slow_n_fast_p_hot
     - 300.4
     - 9.411
     - 31.9
     - 0.868
   * - Limit
     -
     -
     - >= 6
     -

.. list-table:: Weak-cell screen, skew search at 125 C, whole macro at 1.62 V and 25 C, extracted core
   :header-rows: 1

   * - Corner
     - skew (mV)
     - skewed cell's field SNM (mV)
     - skewed cell flips
     - neighbours flip
   * - ss_cold_nominal_rc
     - 406.1
     - 17.50
     - 1
     - 0
   * - ff_hot_low_vdd
     - 381.3
     - 17.50
     - 1
     - 0
   * - ss_rc_low
     - 406.1
     - 17.50
     - 1
     - 0
   * - ff_rc_high
     - 381.3
     - 17.50
     - 1
     - 0
   * - fast_n_slow_p_cold
     - 367.3
     - 17.51
     - 1
     - 0
   * - slow_n_fast_p_hot
     - 416.9
     - 17.50
     - 1
     - 0
   * - Limit
     -
     - <= 30
     - 1
     - 0

March at every crossing with the converged step
-----------------------------------------------

The march ran at all six crossings (``signoff sim crossings/ricbo_crossings.toml march
--corner CORNER``, the target ``make crossing-marches``) on commit 82b835f, whose cells
later commits keep (extracted core, no global step bound, 5 ps steps over every firing
from the breakpoint combs). Every crossing reads 512 of 512 bits and no Q bit moves between
reads. The supply current is a guide only, because the row is locked at tt.

.. list-table:: March at the crossings, extracted core, converged step
   :header-rows: 1

   * - Corner
     - bits read back correct
     - Q bits moved between reads
     - supply current (uA)
     - longest firing step (ps)
   * - ss_cold_nominal_rc
     - 512 of 512
     - 0
     - 114.84
     - 4.20
   * - ff_hot_low_vdd
     - 512 of 512
     - 0
     - 150.14
     - 4.22
   * - ss_rc_low
     - 512 of 512
     - 0
     - 114.83
     - 4.20
   * - ff_rc_high
     - 512 of 512
     - 0
     - 210.72
     - 4.22
   * - fast_n_slow_p_cold
     - 512 of 512
     - 0
     - 111.61
     - 4.22
   * - slow_n_fast_p_hot
     - 512 of 512
     - 0
     - 141.40
     - 4.22

sense_margin at fast_n_slow_p_cold (``signoff sim crossings/ricbo_crossings.toml
sense_margin --corner fast_n_slow_p_cold``, same cells) gives a split of 209.87 mV at SAE,
114.16 mV at the latch's inputs (0.54 of it), a lowest bitline of 0.919 V, an offset sigma
of 15.23 mV and 13.78 sigmas. The other crossing benches of the table above were not rerun
on these cells.

March at every crossing with the drawn column strip
---------------------------------------------------

The march ran again at all six crossings (``make crossing-marches``) on commit 1a62112:
the extracted core with the resized word-line turn-off, the extracted column strip with
the 20 um clamps, and the amplifier's schematic with the drawn fingers and dummies. Every
crossing reads 512 of 512 bits and no Q bit moves between reads. The target reports three
runs as failed only because ``signoff sim`` prints the supply-current row, which is locked
at tt, at each corner it runs. The supply current is a guide only.

.. list-table:: March at the crossings, extracted core and column strip
   :header-rows: 1

   * - Corner
     - bits read back correct
     - Q bits moved between reads
     - supply current (uA)
     - longest firing step (ps)
   * - ss_cold_nominal_rc
     - 512 of 512
     - 0
     - 129.44
     - 4.22
   * - ff_hot_low_vdd
     - 512 of 512
     - 0
     - 170.02
     - 4.22
   * - ss_rc_low
     - 512 of 512
     - 0
     - 129.47
     - 4.22
   * - ff_rc_high
     - 512 of 512
     - 0
     - 238.38
     - 4.21
   * - fast_n_slow_p_cold
     - 512 of 512
     - 0
     - 125.15
     - 4.22
   * - slow_n_fast_p_hot
     - 512 of 512
     - 0
     - 159.31
     - 4.20

Failures at the crossings
-------------------------

The first entry below is superseded: its 496 of 512 came from decisions taken inside
single 50 ps steps, and at the converged step the crossing reads 512 of 512 (above).

- The march at fast_n_slow_p_cold reads 496 of 512 bits (above). The same deck with
  column 0's internal nodes saved shows the cause: at cycle 36 the bitlines split the
  right way (BL 1.65 V, BLB 1.45 V 11.6 ns into the cycle) and the sense nodes start the
  right way (SBL 1.66 V, SBLB 1.55 V), but when the foot turns on both sense nodes fall
  together to about 1 V, and the latch then regenerates the wrong way. With slow PMOS at
  -40 C the latch's PMOS pair hardly holds the high node while the fast NMOS pair pulls
  both down, so the decision is made late, in a common-mode fall, where the result turns
  with the time step (512 of 512 bits with 0.1 ns steps). The same deck with the latch
  PMOS pair at 2 um instead of 1 um, run by hand, also read 496 of 512, the same read
  failing, so that size alone does not mend it. Not fixed: the crossing stays on the
  pending list.
- Three runs made four at a time beside other runs were killed by the kernel for want of
  memory and were made again (see above).

Input edges
-----------

Rows 7 and 8 differ in every address bit. The bench writes them with inverse words
(0x5555 and 0xAAAA), reads both, then writes and reads them with the words swapped, so
four reads give 64 bits. Every input edge (A, WE, TEST and D, each through its kit buffer
from a source with 100 ps edges) is launched at the falling clock edge plus an offset,
and one ngspice process runs every offset with alterparam and reset. TEST is raised with
WE in every write, where the macro ignores it, so that the TEST flop sees edges as well.
A test read is left out because ff runs at 1.98 V, where test mode is not allowed.

``make input-edges`` runs ``signoff sim signoff/ricbo.toml input_edges --corner ff`` and
the same at ss. The runs recorded here are on commit 2f4d8b5 (the cells and 0.05 ns step
bound of the crossings above, extracted core). Every offset read every bit back correct
at both corners.

.. list-table:: Bits read back correct out of 64, extracted core
   :header-rows: 1

   * - Corner
     - -100 ps
     - 0 ps
     - +100 ps
     - +200 ps
     - +300 ps
   * - ff (1.98 V, 125 C)
     - 64
     - 64
     - 64
     - 64
     - 64
   * - ss (1.62 V, -40 C)
     - 64
     - 64
     - 64
     - 64
     - 64

Each offset costs a few minutes, because reset loads the circuit again; a corner took
about 15 minutes beside other runs.

Weak cell, skew on the right half-cell
--------------------------------------

``make weak-right`` runs ``signoff sim signoff/ricbo.toml weak_cell_right --corner tt``
(commit 2f4d8b5, extracted core, 0.05 ns step bound), which is weak_cell with
``--half right``. The skew search is the same
as for the left half, because it runs on a pair of bare half-cells, and the skew is then
added to the pull-down and pass gate of the right half-cell of the cell at row 5,
column 6.

.. list-table:: Weak cell with the right half-cell skewed, extracted core
   :header-rows: 1

   * - Figure
     - Right half-cell, tt
     - Limit
   * - skew (mV)
     - 417.7
     -
   * - unskewed field SNM (mV)
     - 354.4
     -
   * - skewed field SNM (mV)
     - 17.5
     - < 30
   * - weak_flips
     - 1
     - 1
   * - neighbour_flips
     - 0
     - 0

The delvto of both skewed devices read 0 before the skew and +/-0.4177 V after it. The
cell flipped once and no neighbour flipped, as with the skew on the left half-cell.

March with one column inverted
------------------------------

``make march-flipped`` (``signoff sim signoff/ricbo.toml march_flipped --corner tt``,
commit 4367aa5, extracted core, 0.05 ns steps) read 496 of 512 bits back correct, so the
march bench sees the flipped column. Its supply current over the read-write part was
150.16 uA, and no Q bit moved between reads. The run took 25 minutes of wall time beside
three other whole-macro runs.

Word-line peak with TEST above 1.62 V
-------------------------------------

Test mode is allowed at 1.62 V only. ``make test-overstress`` (``signoff sim
signoff/ricbo.toml boost --corner tt --at vdd=1.8,1.98``, commit 2f4d8b5, extracted core)
records what TEST would do at the higher supplies, where the boost rows are expected to
fail:

.. list-table:: Boosted read at tt and 25 C above the test supply, extracted core
   :header-rows: 1

   * - Supply
     - boost_low (mV)
     - boost_high (mV)
     - wl_peak_v (V)
   * - 1.8 V
     - 322.2
     - 322.9
     - 2.124
   * - 1.98 V
     - 353.8
     - 355.2
     - 2.335
   * - Limit at 1.62 V
     - >= 260
     - <= 350
     - <= 1.98

The peak exceeds the 1.98 V ceiling at both supplies, and boost_high exceeds 350 mV at
1.98 V, so the restriction of test mode to 1.62 V stands.

Test read through a series resistance in VDD
--------------------------------------------

A test read holds every bitline at VDD through the clamps while the boosted word line
opens 16 cells, so the macro draws a steady current over the stress window. The boost
bench at ss (``signoff sim signoff/ricbo.toml boost --corner ss``, 1.62 V, 25 C, commit
0f1440f, extracted core) prints 1.266 mA averaged over the window and a peak of 1.266 mA:
the current is static. The same deck was then run by hand in a copy of that run folder
with 5 Ohm between the 1.62 V source and the macro's VDD, and measured by the bench's own
post-script:

.. list-table:: Test read at ss, 1.62 V, 25 C, extracted core
   :header-rows: 1

   * - VDD source
     - boost_low (mV)
     - boost_high (mV)
     - wl_peak_v (V)
     - window current, mean and peak (mA)
   * - ideal
     - 294.85
     - 298.31
     - 1.920
     - 1.266, 1.266
   * - through 5 Ohm
     - 289.07
     - 292.18
     - 1.914
     - 1.255, 1.256

The boost is measured against the source's 1.62 V, so the 6.3 mV drop on the resistor
comes off it (5.8 mV less boost), and boost_low stays 29 mV above its 260 mV floor. The
datasheet asks the tester to hold the macro's VDD within 10 mV of 1.62 V while it draws
1.3 mA in a test read, which this run shows to be safe; lower drops were not run.

Not run
-------

- The input-edge sweep with a test read, and at the skew corners.
- The access deck at 0.025 ns steps at every crossing: it was run at fast_n_slow_p_cold
  and -40 C only (see the design failures note).
