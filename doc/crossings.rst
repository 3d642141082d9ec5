Crossing corners and input edges
================================

The locked corners pair slow transistors with high resistance and capacitance at 1.62 V
and -40 C, and fast transistors with low resistance and capacitance at 1.98 V and 125 C.
The specification's ranges allow other combinations, and we ran each block's shortest
bench once at six of them, outside CI. We also swept the input edges about the falling
clock edge, ran the weak cell with its skew on the right half-cell, and ran the march with
one column written inverted.

Every figure in this note is from the schematic: transistors with junction areas and
estimated wire loads. The core is not extracted on this branch, so the boost figures
below are not yet the extracted-core figures that the specification asks for. All runs
used the cells of commit 884d451, which no later commit on this branch changes.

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

The cold and hot ends of the crossings therefore reach the access and sense-amplifier
benches, and the other benches take the crossing's transistors and passives.

A failed run prints FAILED with its exit code as soon as it ends, the other runs go on,
and the target then prints every run's figures and row verdicts and fails. The first
four corners were run on commit 3cc292a, and snm_mismatch at every corner and the two
skew corners on commit b7289bc. The benches and cells are the same in both commits,
apart from the fix to snm_mismatch under "Failures at the crossings". The last
``make crossings`` found all 30 runs done, exit 0 at each and 48 rows met, and every
figure below is from the schematic.

Results
-------

The boost benches meet boost_low, boost_high and boost_ceiling at every crossing. The
lowest boost is at ss_rc_low, the crossing of R10 in the design review, with 295.2 mV on
the core bench and 296.2 mV on the whole macro, 35 mV above the 260 mV floor.

.. list-table:: Word-line boost at 1.62 V and 25 C, schematic (mV, V for the peak)
   :header-rows: 1

   * - Corner
     - wlcore boost_low
     - wlcore boost_high
     - boost boost_low
     - boost boost_high
     - boost wl_peak_v
   * - ss_cold_nominal_rc
     - 300.0
     - 300.3
     - 301.5
     - 302.8
     - 1.924
   * - ff_hot_low_vdd
     - 298.9
     - 300.8
     - 299.9
     - 302.9
     - 1.924
   * - ss_rc_low
     - 295.2
     - 295.4
     - 296.2
     - 297.5
     - 1.918
   * - ff_rc_high
     - 302.4
     - 304.1
     - 303.5
     - 306.5
     - 1.928
   * - fast_n_slow_p_cold
     - 297.2
     - 297.4
     - 299.6
     - 301.0
     - 1.922
   * - slow_n_fast_p_hot
     - 301.9
     - 303.4
     - 302.8
     - 305.6
     - 1.927
   * - Limit
     - >= 260
     -
     - >= 260
     - <= 350
     - <= 1.98

The 200-cell population meets every SNM row at every crossing, the stretch row on
Pearson r included. Its cells hold no kit resistor or capacitor, so the field figures
depend on the transistors alone, and the passives move only the boost that the
population takes from the core bench. Because the field population runs at 125 C, the
two skew crossings repeat the locked skew corners here, and they give the same 276.6 and
357.7 mV as the recorded whole run.

.. list-table:: Cell population, 200 cells, field at 1.62 V and 125 C, boosted at 25 C, schematic
   :header-rows: 1

   * - Corner
     - field mean - 3 sigma (mV)
     - Pearson r
     - field mean - boosted mean (mV)
     - boost used (mV)
   * - ss_cold_nominal_rc
     - 334.6
     - 0.9835
     - 78.2
     - 298.5
   * - ff_hot_low_vdd
     - 302.7
     - 0.9880
     - 75.8
     - 298.9
   * - ss_rc_low
     - 334.6
     - 0.9837
     - 76.6
     - 293.4
   * - ff_rc_high
     - 302.7
     - 0.9879
     - 76.9
     - 302.3
   * - fast_n_slow_p_cold
     - 276.6
     - 0.9851
     - 72.9
     - 295.7
   * - slow_n_fast_p_hot
     - 357.7
     - 0.9856
     - 81.9
     - 301.8
   * - Limit
     - >= 60
     - >= 0.9 (0.95 stretch)
     - >= 45
     -

Read access stays under 2.3 ns against the 4.0 ns limit. The read_access row is locked
at the ss corner only, so these figures are compared with it as a guide.

.. list-table:: Read access at 1.62 V, schematic (ns)
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
   * - ss_cold_nominal_rc
     - 2.236
     - 2.123
   * - ff_hot_low_vdd
     - 1.505
     - 1.490
   * - ss_rc_low
     - 2.232
     - 2.124
   * - ff_rc_high
     - 1.505
     - 1.491
   * - fast_n_slow_p_cold
     - 1.919
     - 1.742
   * - slow_n_fast_p_hot
     - 1.795
     - 1.829

The sense amplifier's offset sigma stays near 6 mV. The bench drives the amplifier from
its own bitline resistors and capacitors, not the kit's, so the two ss corners give the
same figures. No row is set on this bench. The bitline split over offset sigma is judged
by sense_margin, which was not run at the crossings.

.. list-table:: Sense amplifier, 100 instances, at the corner's own supply and temperature, schematic
   :header-rows: 1

   * - Corner
     - offset sigma (mV)
     - worst offset (mV)
     - resolve (ps)
     - SAE to Q (ps)
     - firing charge (fC)
   * - ss_cold_nominal_rc
     - 5.72
     - 16.7
     - 206
     - 485
     - 78.8
   * - ff_hot_low_vdd
     - 5.60
     - 16.5
     - 144
     - 326
     - 91.9
   * - ss_rc_low
     - 5.72
     - 16.7
     - 206
     - 485
     - 78.8
   * - ff_rc_high
     - 5.88
     - 16.6
     - 108
     - 248
     - 123.1
   * - fast_n_slow_p_cold
     - 5.56
     - 16.2
     - 177
     - 419
     - 78.5
   * - slow_n_fast_p_hot
     - 5.78
     - 16.5
     - 174
     - 400
     - 89.5

Failures at the crossings
-------------------------

Every bench worked and met its rows at every crossing once the one failure below was
fixed. No cell was changed.

- snm_mismatch failed at the first four crossings on commit 3cc292a and gave no figure
  (``make crossings``, exit 1 at each). ngspice stopped with "unknown subckt ...
  ricbo_bitcell" in the bench's core run. Since commit 884d451 the core bench loads its
  word line with ricbo_bitcell instances, and the SNM bench, which builds its boost run
  from the core bench, did not list ricbo_bitcell among its cells. The same failure occurs
  at the locked tt corner (``signoff sim signoff/ricbo.toml snm_mismatch --corner tt``),
  so a whole run on commit 884d451 fails the four SNM rows. Commit 4444c1d adds
  ricbo_bitcell to the bench's cell list, and the SNM figures above are from commit
  b7289bc, which holds that fix.

Input edges
-----------

Rows 7 and 8 differ in every address bit. The bench writes them with inverse words
(0x5555 and 0xAAAA), reads both, then writes and reads them with the words swapped, so
four reads give 64 bits. Every input edge (A, WE, TEST and D, each through its kit buffer
from a source with 100 ps edges) is launched at the falling clock edge plus an offset,
and one ngspice process runs every offset with alterparam and reset. TEST is raised with
WE in every write, where the macro ignores it, so that the TEST flop sees edges as well. A test read is left out because ff runs at 1.98 V, where test mode is
not allowed.

``make input-edges`` runs ``signoff sim signoff/ricbo.toml input_edges --corner ff`` and
the same at ss (commit a56cec3). Every offset read every bit back correct at both
corners.

.. list-table:: Bits read back correct out of 64, schematic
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

Each offset costs about 1.7 minutes, because reset loads the circuit again, and a corner
about 9 minutes.

Weak cell, skew on the right half-cell
--------------------------------------

``make weak-right`` runs ``signoff sim signoff/ricbo.toml weak_cell_right --corner tt``
(commit a56cec3), which is weak_cell with ``--half right``. The skew search is the same
as for the left half, because it runs on a pair of bare half-cells, and the skew is then
added to the pull-down and pass gate of the right half-cell of the cell at row 5,
column 6.

.. list-table:: Weak cell with the right half-cell skewed, schematic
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
commit 884d451, schematic) read 496 of 512 bits back correct, so the march bench sees
the flipped column. Its supply current over the read-write part was 182.4 uA, and no
Q bit moved between reads. The run took 16 CPU minutes.

Not run
-------

- The boost and core rows on the extracted core, at any corner.
- sense_margin, march and weak_cell at the crossings.
- The input-edge sweep with a test read, and at the skew corners.
- The word-line peak with TEST at 1.8 and 1.98 V (R11).
