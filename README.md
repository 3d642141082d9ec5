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
commit 0f1440f, with an empty HOME: 51.9 minutes of wall time on 8 cores and 249.3 CPU
minutes (user plus system). It ended SIGNOFF PASS for signoff/ricbo.toml and for
signoff/ricbo_wlcore.toml. A second whole run, of commit a2a6b52 (documents, comments, the
plot script and a refactor of the offset bench that types out the same deck), gave the
same figures, SIGNOFF PASS for both, in 244.6 CPU minutes and 50.8 minutes of wall time. A range spans the five
corners tt, ss, ff, fast_n_slow_p and slow_n_fast_p. "Extracted core" means that the
word-line core (booster and drivers) was simulated from its extracted layout and every
other block from its schematic (transistors with junction areas, and wire loads estimated
from the drawn bitcell on every net that crosses the array and on each Q pin). No
whole-macro transient has a global step bound: breakpoint combs give steps of at most 5 ps
over every sense firing and at most 50 ps over the opening of every stress window, and each
run fails if a firing or an opening had a longer step (design failures note, "Sense
decisions inside one time step", with the convergence table). The datasheet
(doc/datasheet.rst) gives the same figures with the design's operation.

| Row | Specification | Figure | Bench | Source |
|---|---|---|---|---|
| checkerboard and inverse read back | 512 bits, every corner | 512 at every corner | march | extracted core |
| Q held between reads | (architecture) | 0 bits moved at every corner | march | extracted core |
| supply current, 1.8 V, 50 MHz, tt | <= 150 uA | 133.85 uA (134.05 uA at half the step) | march | extracted core |
| read access, ss, 1.62 V, -40 and 125 C | <= 4.0 ns | 2.454 and 2.299 ns | access | extracted core |
| bitline split at SAE over offset sigma | >= 6 | 16.9 (ss) to 25.4 (ff) | sense_margin | extracted core |
| field read SNM mean - 3 sigma, 200 cells, 1.62 V, 125 C | >= 60 mV | 276.6 to 357.7 mV | snm_mismatch | schematic cells, boost from the extracted core |
| Pearson r, boosted at 25 C against field at 125 C | >= 0.9 (0.95 stretch) | 0.9836 to 0.9887 | snm_mismatch | as above |
| field mean - boosted mean | >= 45 mV | 69.9 to 78.4 mV | snm_mismatch | as above |
| boost above VDD, 1.62 V, 25 C | 260 to 350 mV | 280.5 to 298.3 mV | boost | extracted core |
| boosted word-line peak | <= 1.98 V | 1.902 to 1.920 V | boost | extracted core |
| core boost, drawn core alone | >= 260 mV | 280.5 to 295.2 mV | wlcore (ricbo_wlcore.toml) | extracted core |
| skewed cell's field SNM | < 30 mV | 17.5 mV | weak_cell | schematic cell |
| skewed cell flips, neighbours flip | 1 and 0 | 1 and 0 at every corner | weak_cell | extracted core |
| weak cells detected | >= 90 % | 100 % | model | model |
| overkill | <= 2 % | 0 % | model | model |
| model against transistors, field SNM mean | <= 10 mV | 2.3 to 4.6 mV | model | model and schematic cells |
| model against transistors, boost | <= 20 mV | 1.6 to 4.5 mV | model | model and extracted core |
| fail map from the controller in d_cosim | 16 bits right | 16 at every corner | bist_cosim | extracted core |
| controller testbench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | bist_rtl | RTL (Icarus) |
| controller setup and hold slack, 5 % derate | >= 0 ns | 3.353 and 0.108 ns | bist_flow | OpenROAD, sky130hd |
| controller routing violations | 0 | 0 | bist_flow | OpenROAD, sky130hd |

Beside the rows, sense_margin prints at every corner the split at SAE (233.6 to 285.3 mV),
the split at the latch's inputs as SAE crosses VDD/2 (150.6 to 193.6 mV, at least 0.62 of
the bitline split), the lowest bitline of a normal read (0.856 V at ss to 1.163 V at ff) and
the offset sigma referred to the bitlines under the read's own slew, common mode and read
path (11.06 to 14.30 mV). A test read draws 1.27 to 1.63 mA from VDD over its stress window,
a static current through the clamps (boost bench). Both planted faults of the macro are
caught: Cc drawn as one unit (model_detection, 0 % at tt) and the fail bit set on the
neighbouring row (bist_bench). The core's configuration catches its own two: a Cc unit's
bottom plate on VSS (LVS) and MP_TEST released from raw DWLF (core_boost, 168.1 to
207.6 mV).

The march reads 512 of 512 bits at all six crossing corners of
crossings/ricbo_crossings.toml (note "Crossing corners and input edges"), and sense_margin
at fast_n_slow_p_cold gives 13.8 sigmas with a latch-input split of 114.2 mV against a
bitline split of 209.9 mV; both were run outside CI on the cells of this run.

Not met: CI costs 244.6 to 249.3 CPU minutes against a budget of 150, so it would take
about 122 to 125 minutes on a 2-core machine, past CI's 120. It stays on signoff/pending, which CI
prints, after three recorded attempts (design failures note, "CI time").

### CI time by bench

Wall minutes of each bench's runs in that CI run, from their run folders' file times. Each
run is one single-threaded ngspice or tool process, and at most five ran side by side on 8
cores, so these stand for CPU minutes to within the contention of the shared machine.

| Bench | Runs | Minutes |
|---|---|---|
| march | 5 | 80.0 |
| bist_cosim | 5 | 67.0 |
| sense_margin | 5 | 56.7 |
| weak_cell | 5 | 16.0 |
| boost | 5 | 7.8 |
| access | 2 | 5.3 |
| model | 5 | 3.3 |
| snm_mismatch | 5 | 2.7 |
| cc_single_unit (fault) | 1 | 2.0 |
| bist_flow | 1 | 1.1 |
| bist_rtl, fail_bit_neighbour_row | 2 | under 0.1 |
| wlcore (core's configuration) | 5 | 1.8 |
| all of the above | | 243.8 |
| whole CI, measured by /usr/bin/time (user plus system) | | 249.3 |

The rest, about 5.5 minutes, is the core's extraction, DRC and LVS, the netlists, the
layout, the pytest tests and signoff itself.

## Drawn core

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

Every whole-macro bench simulates the core's extracted netlist. The array in those benches
is still the schematic cell with wire estimates taken from the extracted bitcell, because
the weak-cell and SNM benches address the cell's devices by their schematic names.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; ricbo_array.spice and ricbo.spice are typed out by make_netlists.py |
| layout/ | Magic scripts of the drawn core and bitcell, and the script of the layout pictures |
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

- `make` types out the netlists and decks and runs the march at tt.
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
