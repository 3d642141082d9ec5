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

Every figure below is from the schematic (transistors with junction areas and estimated
wire loads, no layout yet). They come from one whole run of `make test` (`signoff run
signoff/ricbo.toml`, 21 minutes on 8 cores, 101 CPU minutes), which ended SIGNOFF OPEN.
A range spans the five corners tt, ss, ff, fast_n_slow_p and slow_n_fast_p. The first
five rows were measured again after the sense isolation change, one bench at one corner at
a time with `signoff sim` of the benches of signoff/ricbo.toml, and no whole run has been
made since.

| Row | Specification | Figure | Bench |
|---|---|---|---|
| checkerboard and inverse read back | 512 bits, every corner | 512 at every corner | march |
| Q held between reads | (architecture) | 0 bits moved at every corner | march |
| supply current, 1.8 V, 50 MHz, tt | <= 150 uA | 139.4 uA | march |
| read access, ss, 1.62 V, -40 and 125 C | <= 4.0 ns | 2.21 and 2.10 ns | access |
| bitline split at SAE over offset sigma | >= 6 | 65.9 to 83.0 (split 614 to 743 mV, sigma 8.95 to 9.54 mV) | sense_margin |
| field read SNM mean - 3 sigma, 200 cells, 1.62 V, 125 C | >= 60 mV | 276.6 to 357.7 mV | snm_mismatch |
| Pearson r, boosted at 25 C against field at 125 C | >= 0.9 (0.95 stretch) | 0.983 to 0.988 | snm_mismatch |
| field mean - boosted mean | >= 45 mV | 76.5 to 84.8 mV | snm_mismatch |
| boost above VDD, 1.62 V, 25 C | 260 to 350 mV | 272.1 to 306.0 mV | boost |
| boosted word-line peak | <= 1.98 V | 1.920 to 1.927 V | boost |
| skewed cell's field SNM | < 30 mV | 17.5 mV | weak_cell |
| skewed cell flips, neighbours flip | 1 and 0 | 1 and 0 at every corner | weak_cell |

The screening model, the self-test controller, the drawn core and the planted faults are
not built yet. They are listed with their reasons in signoff/pending. A whole-macro transient takes about a minute of model set-up, and the
march takes 11 to 13 CPU minutes at one corner, above the 5 minute aim.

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
| crossings/ | the crossing-corner configuration, which includes signoff/ricbo.toml and is run outside CI |
| doc/ | design review, design failures, and the crossing corners and input edges |

## Tools

The project needs ngspice 45, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD, the
SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the
installed sign-off command. `signoff run` ends with one verdict line, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

## Use

- `make` types out the netlists and decks and runs the march at tt.
- `make test` runs the pytest tests and `signoff run` on every configuration in signoff/,
  then prints signoff/pending. This is the test command that CI runs (`.ci/run`).
- `make march-flipped` runs the march with one column written inverted and checks that it
  reads fewer than 512 bits back correct. It took 16 CPU minutes at tt on the present cells
  and is not part of CI.
- `make crossings` runs the core, boost, SNM population, sense-amplifier offset and access
  benches once at each crossing corner of crossings/ricbo_crossings.toml, two at a time,
  into build/crossings/. `make input-edges` runs the input-edge sweep at ff and ss, and
  `make weak-right` runs weak_cell with the skew on the right half-cell at tt. None of them
  is part of CI. Each prints every run's figures and fails if any run failed, after the
  others have finished. The recorded results of all four targets are in the note "Crossing
  corners and input edges".
