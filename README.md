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
wire loads, no layout yet), made by `signoff sim signoff/ricbo.toml BENCH --corner tt` at
the condition of each row. The whole run over every corner is `make test`.

| Row | Specification | tt figure | Bench |
|---|---|---|---|
| checkerboard and inverse read back | 512 bits | 512 | march |
| supply current, 1.8 V, 50 MHz | <= 150 uA | 158.5 uA (not met) | march |
| read access, 1.62 V, -40 and 125 C | <= 4.0 ns at ss | 1.60 and 1.61 ns at tt | access |
| field read SNM mean - 3 sigma, 200 cells | >= 60 mV | 318.8 mV | snm_mismatch |
| Pearson r, boosted against field | >= 0.9 | 0.985 | snm_mismatch |
| field mean - boosted mean | >= 45 mV | 80.3 mV | snm_mismatch |
| boost above VDD, 1.62 V, 25 C | 260 to 350 mV | 289.6 to 300.4 mV | boost |
| boosted word-line peak | <= 1.98 V | 1.920 V | boost |
| skewed cell's field SNM | < 30 mV | 17.5 mV | weak_cell |
| skewed cell flips, neighbours flip | 1 and 0 | 1 and 0 | weak_cell |

Rows at the other corners, the sense margin, and the parts not built yet (the screening
model, the self-test controller, the drawn core) are listed with their reasons in
signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; ricbo_array.spice and ricbo.spice are typed out by make_netlists.py |
| benches/ | ngspice decks (march, access and boost are typed out by make_decks.py), their post-scripts, and the command benches for populations and searches |
| ricbo/ | measurement code shared by the benches: signed butterfly margin, correlation fit, waveform measures, offset search, stimulus |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | pytest tests of the measurement code; tests/cases holds test inputs we wrote |
| doc/ | design review and design failures |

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
  reads fewer than 512 bits back correct. It takes about 11 CPU minutes and is not part of CI.
