# ricbo

ricbo is one 256-bit bank (16 rows of 16 bits) of a 6T SRAM for the packet buffer of a
2.4 GHz radio SoC, on the SKY130 1.8 V bulk devices (nfet_01v8, pfet_01v8). Its production
test screens weak bits with a capacitively boosted word line at 1.62 V and 25 C, in place
of a hot retest at 125 C. A cell whose read SNM at the field worst case (1.62 V, 125 C) is
low flips when its row is read with the word line lifted about 300 mV above VDD, and the
next normal read of the row shows it.

```
 CLK WE TEST A[3:0]           D[15:0]
  |   |   |     |                |
 +v---v---v-----v--+     +-------v----------------+
 | control          |PRE | column x16             |
 | input flops,     |--->| D flop, precharge,     |
 | WLEN PRE_N       |WREN| test clamp, write      |
 | CLAMP_N SAE WREN |    | driver                 |
 +--+-----+----+----+    +-----------+------------+
    |WLEN |RD  |SAE                  | BL/BLB x16
 +--v-----v-+  |     WL x16  +-------v--------------+  RBL
 | decoder  |--+------------>| 6T array 16 x 16     |---> control
 | NAND2+INV|  | DWL         | + replica column     |
 +----+-----+  |             +-------+--------------+
      | WLB    v                     | BL/BLB x16
 +----v-------------------+   +------v---------------+
 | wlcore: booster        |   | sense amplifier x16  |<- SAE
 | (MP_NORM, MP_TEST, Cc, |   | latch, SR latch      |
 | Cb, taps, kick) and 16 |   +------+---------------+
 | drivers on VDDWL       |          v
 +------------------------+       Q[15:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 125 C |
| CLK | input | 50 MHz; the rising edge starts a cycle |
| WE | input | 1 writes D to row A, 0 reads row A |
| TEST | input | 1 makes a read a boosted stress read; test mode is allowed at 1.62 V only |
| A[3:0] | input | row address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next normal read |

A, WE, TEST and D are captured by rising-edge flip-flops. Inputs should be launched on the
falling edge.

## Results

Every figure below comes from one whole run of `.ci/run` (`make test`) on a fresh clone of
commit 5a3a781, with an empty HOME: 42.5 minutes of wall time on 8 cores and 202.6 CPU
minutes (user plus system). It ended SIGNOFF PASS for signoff/ricbo.toml and for
signoff/ricbo_column.toml, and SIGNOFF FAIL for signoff/ricbo_senseamp.toml on the
amplifier's systematic offset at ss (below), which stopped it before the core's
configuration. Commit d288ba7 adds only that row and its fault to signoff/pending, and its
own whole run is the one that CI repeats. A range spans the five corners tt, ss, ff,
fast_n_slow_p and slow_n_fast_p. "Extracted core and column" means that the word-line
core and the column strip were simulated from their extracted layouts and every other
block from its schematic (transistors with junction areas, and wire loads estimated from
the drawn bitcell on every other net that crosses the array and on each Q pin). No
whole-macro transient has a global step bound: breakpoint combs give steps of at most 5 ps
over every sense firing and at most 50 ps over the opening of every stress window, each
comb placed by a probe read of the same run, and each run fails if a firing or an opening
had a longer step. Device bypass runs in every whole-macro deck. The design failures note
has the convergence table ("CI time"), and the datasheet (doc/datasheet.rst) gives the
same figures with the design's operation.

| Row | Specification | Figure | Bench | Source |
|---|---|---|---|---|
| checkerboard and inverse read back | 512 bits, every corner | 512 at every corner | march | extracted core and column |
| Q held between reads | (architecture) | 0 bits moved at every corner | march | extracted core and column |
| supply current, 1.8 V, 50 MHz, tt | <= 150 uA | 149.65 uA with the amplifier's schematic and each Q on a flip-flop input and its 8 fF estimate; not met with the drawn amplifier (183.7 uA, pending) | march | extracted core and column |
| read access, ss, 1.62 V, -40 and 125 C | <= 4.0 ns | 2.510 and 2.350 ns | access | extracted core and column |
| bitline split at SAE over offset sigma | >= 6 | 9.48 (ss) to 16.53 (ff) | sense_margin | extracted core and column |
| field read SNM mean - 3 sigma, 200 cells, 1.62 V, 125 C | >= 60 mV | 276.6 to 357.7 mV | snm_mismatch | schematic cells, boost from the extracted core |
| Pearson r, boosted at 25 C against field at 125 C | >= 0.9 (0.95 stretch) | 0.9837 to 0.9888 | snm_mismatch | as above |
| field mean - boosted mean | >= 45 mV | 68.9 to 77.4 mV | snm_mismatch | as above |
| boost above VDD, 1.62 V, 25 C | 260 to 350 mV | 278.1 to 295.2 mV | boost | extracted core and column |
| boosted word-line peak | <= 1.98 V | 1.900 to 1.917 V | boost | extracted core and column |
| core boost, drawn core alone | >= 260 mV | 277.2 to 293.0 mV | wlcore (ricbo_wlcore.toml) | extracted core |
| bitline droop in a test read, column alone | <= 30 mV | 16.2 to 22.0 mV | column (ricbo_column.toml) | extracted column |
| systematic offset, amplifier alone | <= 2.0 mV | 0.23 to 0.36 mV, 2.31 mV at ss (not met, pending) | senseamp (ricbo_senseamp.toml) | extracted amplifier |
| skewed cell's field SNM | < 30 mV | 17.5 mV | weak_cell | schematic cell |
| skewed cell flips, neighbours flip | 1 and 0 | 1 and 0 at every corner | weak_cell | extracted core and column |
| weak cells detected | >= 90 % | 100 % | model | model |
| overkill | <= 2 % | 0 % | model | model |
| model against transistors, field SNM mean | <= 10 mV | 2.3 to 4.6 mV | model | model and schematic cells |
| model against transistors, boost | <= 20 mV | 2.4 to 5.0 mV | model | model and extracted core |
| fail map from the controller in d_cosim | 16 bits right | 16 at every corner | bist_cosim | extracted core and column |
| controller testbench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | bist_rtl | RTL (Icarus) |
| controller setup and hold slack, 5 % derate | >= 0 ns | 3.353 and 0.108 ns | bist_flow | OpenROAD, sky130hd |
| controller routing violations | 0 | 0 | bist_flow | OpenROAD, sky130hd |

Beside the rows, sense_margin prints at every corner the split at SAE (172.1 to 222.6 mV),
the split at the latch's inputs as SAE crosses VDD/2 (95.2 to 138.8 mV, at least 0.55 of
the bitline split), the lowest bitline of a normal read (1.294 V at fast_n_slow_p to
1.576 V at ff), the offset sigma referred to the bitlines under the read's own slew,
common mode and read path (13.47 to 18.16 mV, on the amplifier's drawn 1 um fingers), and
the span in which the latches regenerate (from 22.0 to 31.4 ps before SAE's midpoint until
124.4 to 216.1 ps after it). The split and its sigmas fell against the last release
(229.5 to 298.5 mV, 15.9 to 27.2 sigmas): the drawn column adds about 14 fF to each
bitline, so the bitlines fall slower against the replica, and the fingers raise the
offset sigma. access prints the selected word line's fall below 10 % of VDD after SAE,
115.1 ps at ss and -40 C, where its post-script holds it to 150 ps, and 153.2 ps at 125 C.
weak_cell prints the span of the weak cell's flip, which ends 1.13 to 1.49 ns after the
kick. A test read draws 1.26 to 1.63 mA from VDD over its stress window, a static current
through the clamps (boost bench). Both planted faults of the macro are caught: Cc drawn as
one unit (model_detection, 0 % at tt) and the fail bit set on the neighbouring row
(bist_bench). The column's configuration catches a BL clamp drain left floating (droop
row). The march reads 512 of 512 bits at all six crossing corners of
crossings/ricbo_crossings.toml on commit 1a62112 (note "Crossing corners and input
edges").

The drawn column strip meets its row: the clamp holds the pulled bitline 16.2 to 22.0 mV
below VDD over a test read (at most 30 mV), the strip adds 13.2 to 14.2 fF to each
bitline, and the far cell is written in 197 to 309 ps (column bench, extracted strip, the
column's own worktree run of the same layout). The drawn amplifier does not yet: its
systematic offset is 2.31 mV at ss against at most 2.0 mV (0.23 to 0.36 mV elsewhere),
after the word-line turn-off repair widened the read path's saeb nfet and WLOFF driver,
which the amplifier's bench copies. With the read path of commit fce869c the same bench
reads 0.154 mV at ss. The row and its planted fault are on signoff/pending. The macro
still simulates the amplifier's schematic, because with its extracted netlist the march
at tt drew 183.7 uA and its latches regenerated until 391 ps after SAE at ss
(signoff/pending, senseamp_in_macro).

Not met: CI's budget of 150 CPU minutes. The run above took 202.6 CPU minutes up to its
stop, against 177.2 for the last release: the two new configurations, the heavier
offset population (22 devices an amplifier against 15) and the longer sense comb. On a
2-core machine CI would take about half its CPU time, inside CI's 120 minutes. The row
stays on signoff/pending, which CI prints (design failures note, "CI time").

### CI time by bench

Wall minutes of each bench's runs in the run of commit 12d956d, from their run folders'
file times. Each run is one single-threaded ngspice or tool process, and at most five ran
side by side on 8 cores, so these stand for CPU minutes to within the contention of the
shared machine.

| Bench | Runs | Minutes |
|---|---|---|
| bist_cosim | 5 | 50.9 |
| march | 5 | 47.4 |
| sense_margin | 5 | 31.1 |
| weak_cell | 5 | 12.4 |
| boost | 5 | 5.5 |
| cc_single_unit (fault, model bench) | 5 | 5.0 |
| model | 5 | 4.9 |
| access | 2 | 3.4 |
| snm_mismatch | 5 | 3.4 |
| wlcore (core's configuration) | 5 | 2.8 |
| release_from_raw_dwlf (fault, core bench) | 5 | 2.8 |
| bist_flow | 1 | 1.7 |
| bist_rtl, fail_bit_neighbour_row, cc_unit_on_vss | 3 | under 0.2 |
| all of the above | | 171.3 |
| whole CI, measured by /usr/bin/time (user plus system) | | 177.2 |

The rest, about 6 minutes, is the core's extraction, DRC and LVS, the netlists, the layout,
the pytest tests and signoff itself.

## Drawn blocks

The booster and its 16 word-line drivers (ricbo_wlcore) are drawn by layout/ricbo_wlcore.tcl
from the kit's device generators. The drivers stand in one column at a 5.0 um row pitch,
each with its NOR2, inverter, output pair and turn-off nfet, and the word lines leave on the
side that faces the array. The delay line, release and kick gates sit in two booster rows at
the end of the column, and MP_TEST and MP_NORM are stacked in the VDDWL n-well beside them,
under the first driver row. The 22 MIM
units of Cc (5) and Cb (17) stand in one column on a 4.48 um pitch, the Cc plates joined on
metal2. The array's cell (ricbo_bitcell, two mirrored half-cells, 6.2 by 3.6 um) is drawn by
layout/ricbo_bitcell.tcl, so the core's own configuration loads its word line with extracted
cells. `make layout` writes the GDS into build/layout/.

![ricbo_wlcore layout](doc/ricbo_wlcore_layout.png)

The column strip (ricbo_column, 6.2 by 11.7 um, layout/ricbo_column.tcl) holds the data
flop in one row of two shared-diffusion chains, the 20 um test clamp of each bitline in
eight fingers turned across the strip, and the write drivers and precharge devices under
the bitlines. The sense amplifier strip (ricbo_senseamp, 6.2 by 28.99 um,
layout/ricbo_senseamp.tcl) has its isolation and latch PMOS pairs at the top, where BL and
BLB end, the latch NMOS pair as a two-row cross-quad with a dummy at each end, and the SR
latch and Q buffer in rows below. Both tile by abutment under the array, the column strip
first: BL and BLB continue on metal2 at the bitcell's positions, and the control nets cross
each strip as full-width straps. Each has its own configuration of kind analog
(signoff/ricbo_column.toml, signoff/ricbo_senseamp.toml) with DRC, LVS, its row on the
extracted netlist and a planted layout fault.

![ricbo_column layout](doc/ricbo_column_layout.png)
![ricbo_senseamp layout](doc/ricbo_senseamp_layout.png)

Every whole-macro bench simulates the extracted core and the extracted column strip, whose
straps replace the wire estimates of PRE_N, CLAMP_N, WREN and CLKW. The sense amplifier is
still simulated from its schematic, which carries the drawn fingers, dummies and
junctions, with the estimates of SAE, GATE_B and ISOLATE: with its extracted netlist the
macro misses supply current and its latches regenerate past the fine-step span
(signoff/pending, senseamp_in_macro). The array in those benches is still the schematic
cell with wire estimates taken from the extracted bitcell, because the weak-cell and SNM
benches address the cell's devices by their schematic names.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; ricbo_array.spice and ricbo.spice are typed out by make_netlists.py |
| layout/ | Magic scripts of the drawn core, bitcell, column strip and sense amplifier, and the script of the layout pictures |
| benches/ | ngspice decks (march, access and boost are typed out by make_decks.py), their post-scripts, and the command benches for populations and searches |
| ricbo/ | measurement code shared by the benches: signed butterfly margin, correlation fit, waveform measures, offset search, stimulus |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | pytest tests of the measurement code; tests/cases holds test inputs we wrote |
| model/ | the screening model (devices, cell, boost, screen, statistics) and its command bench |
| rtl/ | the self-test controller, ricbo_bist.sv |
| benches/bist/ | the macro's Verilog model and the controller's Icarus testbench |
| flow/ | the controller's settings for the stock OpenROAD flow on sky130hd, and the script that runs it |
| crossings/ | the crossing-corner configuration, which includes signoff/ricbo.toml and is run outside CI |
| doc/ | datasheet, screening model, design review, design failures, the crossing corners and input edges, and the plot script |

## Tools

The project needs ngspice 45 (with its d_cosim code model for Icarus), Magic, Netgen,
KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (matplotlib for
`make plots` only), and `signoff`, the installed sign-off command. `signoff run` ends with one verdict line, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

## Use

- `make` types out the netlists and decks and runs the march at tt. On a clone of commit
  12d956d with nothing else running it took 11.0 CPU minutes, against a budget of 8, which
  is not met (signoff/pending). The same march took 8.4 to 9.5 CPU minutes in other runs
  of the day.
- `make test` runs the pytest tests and `signoff run` on every configuration in signoff/,
  then prints signoff/pending. This is the test command that CI runs (`.ci/run`).
- `make convergence` runs the march, weak_cell and bist_cosim at tt, access at ss and
  -40 C and sense_margin at ss at their step and at half of it, and prints the table of the
  design failures note with each run's CPU seconds. `make crossing-marches` runs the march at the six crossing
  corners. Neither is part of CI.
- `make march-flipped` runs the march with one column written inverted and checks that it
  reads fewer than 512 bits back correct. It took 25 minutes at tt on the present cells,
  beside other runs, and is not part of CI.
- `make plots` writes the datasheet's plots (doc/plot_*.png) from the run folders of the
  last whole run of signoff/ricbo.toml at tt, with doc/plots.py (needs matplotlib).
- `python3 benches/bist_rtl.py --out DIR` runs the controller's Icarus testbench, and
  `python3 flow/bist_flow.py --out DIR` its OpenROAD flow, outside signoff.
- `make crossings` runs the core, boost, SNM population, sense-amplifier offset, access,
  sense-margin and weak-cell benches once at each crossing corner of crossings/ricbo_crossings.toml, two at a time,
  into build/crossings/. `make input-edges` runs the input-edge sweep at ff and ss, and
  `make weak-right` runs weak_cell with the skew on the right half-cell at tt. None of them
  is part of CI. Each prints every run's figures and fails if any run failed, after the
  others have finished. `make test-overstress` runs the boost bench at tt with TEST at 1.8
  and 1.98 V, where test mode is not allowed. The recorded results of these targets are in
  the note "Crossing corners and input edges".
