Design failures
===============

Each entry is a failure met while building the macro, with its cause and fix. A limit
that stays missed after three recorded attempts is kept here and stays on the pending
list with its best figure.

Supply current over the limit
-----------------------------

- Attempt 1 failed: the march at tt (``signoff sim signoff/ricbo.toml march --corner tt``,
  schematic) drew 158.5 uA over the alternating write and read part, against at most
  150 uA.
- Cause: a read keeps the word line on for about 0.3 ns after SAE fires, so the
  discharging bitline of every column falls by about 1.3 V. Each bitline also carries
  the junctions of the 8 um test clamp and the 2 um write driver.
- Attempt 2: precharge devices from 1.5 to 1.0 um, together with the first gated SR latch
  described under "Q changes during writes": 159.6 uA, no better. The split by block at
  tt put 33 uA in the control block (clock buffer and PRE_N), 51 to 74 uA in the columns
  (bitlines and data flops) and 35 to 53 uA in the sense amplifiers.
- Attempt 3: the 16 data flops on a clock gated by WE, so they stay still in reads:
  184.0 uA against 188.6 uA just before, with the sense amplifier of its final first cut
  and the Q hold fix (both march runs at tt). The amplifier alone went from 158.5 to
  188.6 uA between its early and final first cuts and the Q hold fix.
- Status after attempt 3: not met; best figure 158.5 uA (attempt 1), then 184.0 uA. The
  sense amplifier's firing charge (93 fC a firing, offset bench at tt) and the bitline
  swing after SAE (a split of 431 mV at SAE against the 200 mV planned, sense bench at tt)
  were the largest terms left. In the whole run after the clamp and DWL
  fixes below it is 187.0 uA, and the split at SAE has grown to 667 mV at tt, because DWL
  now rises as late as WL[A].
- Attempt 4: the word-line turn-off (WLOFF) and the delay line gated by TEST. The march
  at tt drew 183.1 uA, a cut of 4 uA only.
- Split by block at tt (scratch deck with each block on its own supply, rows 0 to 3
  written, then read and written with the inverse in turn, schematic):

  ============================ ========== ========== ==========
  Block                        Attempt 4  Attempt 5  Final
  ============================ ========== ========== ==========
  control                      34.6       37.5       34.9
  decoder                      6.2        6.2        6.2
  wlcore                       5.9        5.9        5.9
  array                        4.2        4.1        4.2
  columns (precharge, flops)   58.7       58.7       53.6
  sense amplifiers             70.5       34.0       31.6
  macro                        180.1      146.3      136.3
  ============================ ========== ========== ==========

  In write cycles the amplifiers drew 58 uA in the SR-latch input inverters and 16 uA in
  the latch: a write dragged one sense node to about 0.8 V through its open isolation
  device, which left those inverters half on and opened a path from VDD through the latch
  into the write driver.
- Attempt 5: ISOLATE, a new signal from the control block, drives the isolation devices.
  It rises with SAE, stays high through every write cycle, and falls four stages after
  SAE, so each foot is off before the sense nodes meet the bitlines again. 148.9 uA.
- Attempt 6: latch pair 4/0.25 to 2/0.25 um, latch pfets 2 to 1 um, foot 2 to 1 um, Q
  buffer 0.65/2 to 0.42/1.26 um, precharge 1 to 0.6 um, PRE_N and SAE drivers halved.
  135.1 uA, but sense_margin at ss failed: in 13 of 100 instances Q was still below 0.9 VDD
  0.4 ns after the decision, because the smaller foot slowed regeneration and the smaller
  Q pfet slowed Q.
- Fix (attempt 7): as attempt 6 with the foot, its driver and the Q buffer at their old
  sizes. The march at tt draws 139.4 uA with 512 of 512 bits and no Q change between
  reads, and reads 512 of 512 at the other four corners. Read access at ss is 2.215 and
  2.105 ns, and the split over offset sigma is 65.9 to 83.0 over the corners (offset sigma
  8.95 to 9.54 mV). These split sigmas are superseded: the offset was then taken with
  the bitlines near VDD and an ideal SAE, not under a read's conditions (R23 in the design
  review). Each figure is from ``signoff sim`` of one bench at one corner on the
  schematic.

- Status after the step bound (see "Sense latch resolved at coarse time steps"): the
  figures above were taken with ngspice's own step control. With every whole-macro step
  bounded at 0.05 ns the march at tt on the extracted core draws 150.71 uA, so the row is
  missed by 0.71 uA after seven recorded attempts and stays on the pending list with that
  figure.

- Status after the wire loads and the combs: with the estimated wire loads on every net
  that crosses the array and on each Q pin, and no global step bound, the march at tt drew
  160.05 uA (commit 738f74d, extracted core). The limit is kept, and the design aims at
  135 uA to leave margin for the step.
- Attempt 8: two replica cells instead of four and SAE on the amplifiers' feet (the read
  swing falls: the lower bitline stays above 0.98 V at tt), FIRE and GATE_B shared by the
  16 amplifiers, write driver stack at 1 um, precharge at 0.42 um with no equaliser,
  clamps as two fingers on a shared drain, CLKW, WREN and PRE_N drivers sized to their
  loads with the wire, the flops' complement output at its smallest. 138.25 uA, 512 of
  512 bits.
- Attempt 9: as attempt 8, with the flops' output stage at 0.42/0.84 um, the SR latch's
  GATE_B pfets at 0.84 um and its series pfets at 1.26 um, GATE_B's pull-up at 1 um, and
  the Q buffer's pfets at 1.26 um (read access at ss then 2.454 ns at -40 C and 2.299 ns
  at 125 C). 133.85 uA, 512 of 512 bits; 134.05 uA at half the step. Met.
- Split by block at tt (scratch deck: the march of each attempt with each block of the
  macro on its own branch of VDD, averaged over the march's window, extracted core):

  ============================ ========== ========== ==========
  Block                        738f74d    Attempt 8  Attempt 9
  ============================ ========== ========== ==========
  control                      45.4       45.9       44.3
  decoder                      8.6        8.5        8.5
  wlcore                       8.7        8.6        8.6
  array                        4.3        4.5        4.5
  columns (precharge, flops)   57.3       47.9       47.3
  sense amplifiers             35.7       22.9       20.6
  macro                        160.1      138.4      133.8
  ============================ ========== ========== ==========

  The control block holds the drivers of the shared FIRE (SAE) and GATE_B since
  attempt 8, which the amplifiers held before.

Write lost after gating the data clock
--------------------------------------

- Failed: with the data flops on a clock gated by WE, the access bench at tt, 1.62 V and
  -40 C read row 0 back as the word of row 15, so the write of row 0 had used the old data.
- Cause: WREN was taken from clkd, which moved earlier once CLKI lost the 16 data flops,
  while the gated clock reached the flops later. A write driver pulled the old bitline
  down before the new data arrived, and with precharge off it stayed down.
- Fix: WREN is taken from WLEN, two stages later. The access bench then passed at both
  temperatures.

Mismatch seed of our own ignored
--------------------------------

- Failed: an ``.option seed`` placed after the signoff header had no effect.
- Cause: ngspice keeps the first seed it reads and only warns about the second, and the
  header already fixes one.
- Fix: the mismatch benches use the header's seed and add their own only when the header
  has none.

Temperature option ignored
--------------------------

- Failed: ``.options temp=25`` after the header left the run at the header's 125 C.
- Cause: the header's ``.temp`` card takes precedence over the option.
- Fix: the benches use ``.temp`` and check the "Doing analysis at TEMP" line of the log.

Whole-macro transient too slow
------------------------------

- Failed: the first march deck, with a 50 ps print step, forced ngspice to at most 50 ps
  a time step and would have taken about an hour.
- Cause: ngspice caps the time step at the print step when no maximum is given.
- Fix: a 0.2 ns print step, with the time step left to the truncation-error control,
  and the KLU solver. The march then took 11.4 CPU minutes at tt, still above the
  5 minute aim. Each kit transistor instance also costs model set-up, so the short
  whole-macro decks take about a minute each before their first time step.

Word line drooped through unselected drivers
--------------------------------------------

- Failed: with l = 0.15 um on the PMOS devices on VDDWL, the boost drooped 22 mV at tt
  and 1.8 V, and 241 mV at ff, 1.98 V and 125 C, over the stress window (wlcore bench).
- Cause: the 15 unselected drivers see 0.3 V of gate drive above VDD with their drains at
  0 V, and leak 32 nA/um at tt and 290 nA/um at ff.
- Fix: l = 0.18 um on every PMOS on VDDWL. Droop is now 2 mV or less at 1.62 V.

Boosted word line overshot at deselect
--------------------------------------

- Failed: a driver with one shared gate lifted the boosted word line by 45 mV at deselect,
  to a peak of 1.985 to 1.993 V against at most 1.98 V.
- Cause: the PMOS gate-drain charge flows through its own on-resistance while WLB rises,
  and the bump does not shrink with width.
- Fix: a split-gate driver. The NMOS takes WLB directly and the PMOS takes it through two
  inverters on VDD. The bump is now 5 mV or less, at about 50 ps more select delay.

Delay-line taps too slow
------------------------

- Failed: inverters with both devices at l = 0.6 um gave 600 ps edges and a 900 ps gap
  between the taps at ss.
- Fix: pairs of a long-NMOS inverter and a minimum restoring inverter.

Sense amplifier favoured the previous bit
-----------------------------------------

- Failed: a NAND SR latch wired straight to the latch nodes read +34 mV as 0.
- Cause: the gate capacitance that the SR latch puts on each latch node depended on the
  stored bit.
- Fix: inverters between the latch nodes and the SR latch.

Sense amplifier regenerated slowly
----------------------------------

- Failed: SAE to SET took 285 ps at tt with a 2/0.5 NMOS and 1/0.35 PMOS latch.
- Cause: long channels give little gain for their capacitance where the latch splits.
- Fix: a 4/0.25 NMOS pair (the same gate area, so the same offset) and a 2/0.15 PMOS pair,
  which gives 158 ps.

Q changes during writes
-----------------------

- Failed: a write drags one sense node of every amplifier down through its open isolation
  device, so the SR latch behind it is set or reset, and Q moves in write cycles. The
  march does not count it, because it samples Q after reads only, and now prints
  q_held_wrong, the Q bits that move between reads. A split of the supply current by block
  (tt, one write and one read cycle, scratch deck) showed 53 uA in the amplifiers during a
  write.
- Cause: the SR latch's inputs are plain inverters of the sense nodes.
- Attempt 1: SET and RESET as NOR gates with the foot's FIRE_B. The foot fired later, the
  offset run saw decisions that alternated with the previous firing, and the march at tt
  read 488 of 512 bits (q_held_wrong 16, 159.6 uA).
- Attempt 2: a GATE_B inverter of its own and the NOR's sense-node PMOS at VDD. The offset
  run worked, but the offset mean moved to 3.1 mV, sigma to 7.3 mV and resolve to 204 ps,
  against -0.2 mV, 5.5 mV and 158 ps. The node between the NOR's series PMOS holds a
  charge that still depends on past decisions.
- Fix (attempt 3): SET and RESET keep their inverters on the sense nodes, and each is
  gated behind them by a NOR with GATE_B, an inverter of SAE of its own. The sense nodes
  keep their load. The offset run at tt gave a mean of 1.0 mV, sigma 6.0 mV and a resolve
  of 139 ps, with Q 321 ps after SAE, and the march at tt read 512 of 512 bits with
  q_held_wrong 0 (188.6 uA).

Command benches expanded the kit models slowly
----------------------------------------------

- Failed: a command bench's own ngspice run took about 4 minutes to expand 2500 devices.
- Cause: a command bench does not get signoff's start-up file, so ngspice ran without its
  HSPICE-compatible mode and expansion grew with the square of the device count.
- Fix: ricbo/spice.py writes the start-up file into each run folder.

Previous row sensed at ss and -40 C
-----------------------------------

- Failed: in the first whole run (``signoff run``), the access bench at ss, 1.62 V and
  -40 C read row 0 back as the word of row 15, the row read just before.
- Cause: WLEN rose four inverters after CLKI, while the new address needed its flop, an
  inverter and a predecoder stage to reach the WLEN gate. At the slow corner the old row
  was still selected when WLEN rose, and the replica fired SAE on it.
- Fix: eight inverters in the word-line delay. Read access grows by about four stages.

Slow clamp enable broke test reads
----------------------------------

- Failed: in the second whole run, the boost at fast_n_slow_p was 192 mV (at least
  260 mV), with VDDWL 69 mV below VDD before the kick, and at ss weak_cell counted two
  flips of the skewed cell and 31 flipped neighbours.
- Cause: CLAMP_N came from a NAND2 of 0.84 um devices and drove the 33 clamp gates, about
  400 fF, so it took about 5 ns to move. In a test read the clamps were still off when the
  word line rose, the replica fired SAE, WLEN fell and rose again, and the word line
  pulsed twice. In the next normal read the clamps were still on.
- Fix: CLAMP_N and TESTR are buffered (8/16 um on CLAMP_N) and the RBL clamp is 8 um.
  DWL now has a copy of the core's split-gate driver, so it tracks WL[A]. Boost at
  fast_n_slow_p is 289.1 to 300.0 mV and at ff 296.1 to 299.9 mV, and weak_cell at ss
  gives one flip and no neighbour flips (``signoff sim`` of each, schematic).

Whole run out of memory
-----------------------

- Failed: the first whole run on 8 cores had eight ngspice processes of about 3 GB each
  and the kernel killed three sense-margin runs.
- Cause: each whole-macro run holds the expanded kit models of every device instance.
- Fix: the Makefile runs signoff with at most five jobs.

Slow kick edge at ss
--------------------

- Failed: in the first whole run the boost at ss read 272 mV at its lowest over the stress
  window against a settled 306 mV, 12 mV above the 260 mV floor before the core was drawn.
- Cause: a single 3/1.5 um kick inverter behind the NAND3 lifted the Cc bottom plates over
  about 1.2 ns at ss, so the window opened while the word line was still rising.
- Fix: the kick gate is a NAND2 of tap 2 and the early tap, followed by two tapered
  inverters and a 12/4 um kick inverter. The kick rises in 152 ps (10 to 90 %) at ss on the
  schematic, and the boost bench at ss reads 305.6 to 307.3 mV over the window
  (``signoff sim signoff/ricbo.toml boost --corner ss``, schematic).

Bitline swing after SAE
-----------------------

- Failed: every normal read pulled one bitline of each column down to 0.557 V at tt,
  because the word line fell only after SAE, WLEN, the predecoder, the row NAND2 and the
  driver had all switched.
- Fix: WLOFF, an inverter of the SAE buffer's first stage, acts in each row's driver in the
  core. The lowest bitline in a normal read at tt is now 0.965 V, with a split of 644 mV
  at SAE (``signoff sim signoff/ricbo.toml sense_margin --corner tt``, schematic).
- Superseded: 0.965 V and 644 mV were taken with the offset bench's own bitlines and a
  0.05 ns step; with two replica cells and SAE on the feet the lower bitline stays at
  0.98 V at tt with a split of 285 mV (note "Offset run with whole amplifiers past its
  time-out" and the README).

Core layout: labels, shared rails and metal1 notches
----------------------------------------------------

- Failed: the first builds of the core's layout script had port labels that LVS could not
  find, overlapping contacts between mirrored driver rows, 640 metal1 notch errors
  (met1.2 and m1.2), the WLOFF strap 0.15 um from the VDD strap (met3.2), MP_TEST's drain
  more than 15 um from a well tap (LU.3), and a VDDWL link over a capacitor's bottom-plate
  strip (met4.2) once the booster row grew shorter.
- Cause: labels over metal drawn only in the row subcell; both neighbouring rows drew the
  shared rail's tap on offset contact grids; via pads wider than the jogs and stubs they
  sat on; the straps placed by hand rather than from the size table.
- Fix: a pad of the label's metal in the top cell under each label; rails, taps, wells
  and rail vias drawn once in the top cell; jogs 0.32 um wide and stubs 0.33 um tall
  centred on the vias; a well tap beside MP_TEST; straps and the VDDWL link placed from
  the size table. Both decks then found no violation and LVS matched.

Slow word-line turn-off in the drawn core
-----------------------------------------

- Failed: with the turn-off nfet beside the output pfet, WLOFF crossed every row and
  carried 91 fF of wiring, and the word line fell 937 ps after WLOFF at ss against 531 ps
  on the schematic (core bench).
- Fix: the pull-down and turn-off nfets sit beside the NOR2, so WLOFF stays in a short
  track. WLOFF carries 42 fF of wiring.

VDDWL wiring over its budget
----------------------------

- Failed: the extracted VDDWL carries 87.5 fF of wiring against about 30 fF budgeted for
  its well and strap, and the extracted boost at ff fell to 272.6 mV with 19 Cb units.
  The drawn cells' word-line wiring (1.7 fF a cell against the 0.6 fF a cell of the old
  estimate) then took it to 266.4 mV.
- Cause: Magic extracts about 1.3 fF of plate fringe and top plate to substrate on every
  MIM unit (about 31 fF), the well adds 11.6 fF, the top-plate bridges 4.6 fF, and the
  word lines and pfet gates inside the well about 15 fF.
- Fix: Cb is 17 units. The extracted core bench gives 280.5 to 295.2 mV over the five
  corners (``signoff run signoff/ricbo_wlcore.toml --only spec``). The array's wire
  estimates in the macro now come from the extracted bitcell (27 fF a word line, 11 fF a
  bitline).

Bitcell layout
--------------

- Failed: the first bitcell build had 24 Magic DRC errors in the half-cell and 52 in the
  bitcell, and the next held only the pass gate in the half-cell.
- Cause: ``magic::gencell`` at a box does not put the device's origin there, and
  ``cellname list self`` returned the scratch cell after the first device, so later
  devices were drawn into it.
- Fix: each device is drawn in a scratch cell and placed by its origin with ``getcell``,
  and the half-cell is loaded by name. Two metal1 notches were closed, and the n-well
  reaches the cell edge so that mirrored cells share it.

SNM population without the bitcell
----------------------------------

- Failed: snm_mismatch stopped with "unknown subckt ... ricbo_bitcell" at every corner
  once the core bench loaded its word line with ricbo_bitcell instances.
- Cause: the SNM bench builds its boost run from the core bench and did not list the
  bitcell among its cells.
- Fix: ricbo_bitcell is in the bench's cell list.

Input-edge deck after reset
---------------------------

- Failed: after ``reset`` between offsets, ngspice left KLU for its sparse solver, and
  ``wrdata input_edges_q_$offset.txt`` wrote one file for every offset.
- Cause: reset restores the default options, and ngspice read ``$offset.txt`` as one
  variable name.
- Fix: ``option klu`` and the save list are given again after each reset, and the table
  name is set from ``{$offset}``.

Sense latch resolved at coarse time steps
-----------------------------------------

- Failed: in the whole run of commit 1eb8cd2 (extracted core) the march at ss read 496 of
  512 bits: in the read at cycle 32, Q kept the previous read's word. At the crossing
  fast_n_slow_p_cold (sf, 1.62 V, -40 C) the access bench found no falling Q edge in one
  read, and the march there read 368 of 512 bits, nine reads giving the inverse word.
- Cause: with ngspice's own step control the steps reached several hundred picoseconds,
  while the sense latch regenerates in about 50 ps, and the latch resolved whole words
  the wrong way. The same decks on the same cells read every bit right with the largest
  step bounded: the access deck at fast_n_slow_p_cold and -40 C gave 2.023 ns with a
  0.05 ns bound and 1.998 ns with 0.025 ns, and the march at ss read 512 of 512 bits with
  0.05 ns (SAE driver 1.5/3 um). Each deck was run by hand in a copy of its
  ``signoff sim`` run folder, on the extracted core.
- Fix: every whole-macro transient (march, access, boost, input edges, weak cell) bounds
  its step at 0.05 ns. This costs about 1.3 times the CPU time of the march.
- The SAE driver, cut from 2/4 to 1.5/3 um in the supply-current attempts, is back at
  2/4 um: its sharper edge draws less crowbar current in the 32 inverters that SAE drives.
  At tt with ngspice's own step the march drew 149.43 uA with it against 149.95 uA with the
  cut driver, and 512 of 512 bits at ss.
- The bound moved the supply current at tt (march, extracted core, SAE 2/4 um) from
  149.43 uA at ngspice's own step to 149.89 uA with 0.1 ns and 150.71 uA with 0.05 ns. The
  cut driver gave 150.99 uA with 0.05 ns. The row is therefore missed by about 0.7 uA at
  the step that is used, and it is back on the pending list with that figure.
- Not fixed: the march at fast_n_slow_p_cold with SAE 2/4 um read 512 of 512 bits with a
  0.1 ns bound but 496 of 512 with 0.05 ns: the read of row 10 after the write of row 9
  (cycle 36) gave the previous read's word. The deck rerun with column 0's internal
  nodes saved shows the sense nodes starting the right way (SBL 1.66 V, SBLB 1.55 V), then
  falling together to about 1 V once the foot turns on, and the latch regenerating the
  wrong way: with slow PMOS at -40 C the latch PMOS pair hardly holds the high node
  against the fast NMOS pair, so the decision is made late, in a common-mode fall, where
  it turns with the time step. Restoring the latch PMOS pair to 2 um (cut from 2 to 1 um
  in attempt 6) did not mend it: 496 of 512, the same read failing (deck run by hand).
  Not fixed; the crossing is on the pending list.
- Superseded: the 0.05 ns bound is gone (note "Sense decisions inside one time step"), and
  with 5 ps steps over every firing the march at fast_n_slow_p_cold reads 512 of 512 bits
  on the present cells (crossings note); the crossing is off the pending list.

Co-simulation past its time-out
-------------------------------

- Failed: the first bist_cosim run at tt (``signoff sim signoff/ricbo.toml bist_cosim
  --corner tt``, extracted core) had not finished its 51 cycles after the bench's 40
  minutes, against about 20 minutes for the 64 cycles of the march.
- First cause found: once an XSPICE device (the d_cosim controller and its bridges) is in
  a circuit, ngspice lowers the transient truncation tolerance trtol from 7 to 1 for the
  whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log), so every analog
  step shrinks. Attempt 2 below shows that this was not the whole cause.
- Attempt 2: the deck sets the control variable xtrtol to 7, the value of every other
  deck (the log then reads "Override trtol to 7"), and the 0.05 ns step bound stays. The
  first 100 ns of the deck still had not finished after 12 minutes, against 122 s for the
  same 100 ns of the march deck. A stack sample of the running ngspice showed it in the
  step function of ngspice's Icarus interface (ivlng.so) on every sample.
- Fix: the controller runs in d_cosim as a Verilator library, built in the run folder by
  ngspice's vlnggen script from the same SystemVerilog, with xtrtol at 7. Its first 100 ns
  took 122 s, as the march deck's do. The Icarus testbench (bist_rtl) stays on Icarus.

Fail map of every row set in the co-simulation
----------------------------------------------

- Failed: the first bist_cosim runs with the Verilator library (tt and ss, extracted core)
  returned the fail map 0xffff against 0x0020, so map_bits_correct was 1.
- Cause: the controller's outputs were one 39-bit vector, and the d_cosim interface of the
  Verilator build lost the bits above 32. A, WE and TEST stayed at 0 (a run of 420 ns with
  the pins saved), so no write reached the array, while D, which lay in the low bits, was
  right.
- Fix: two output vectors of 22 and 17 bits (pins, then fail map and done). The bench reads
  the port order from the headers that Verilator generates and stops if it differs from the
  deck's node lists. bist_cosim then read 16 of 16 bits at every corner in CI.

Screening model stopped by a weak boost
---------------------------------------

- Failed: with Cc drawn and netlisted as one unit (the planted fault cc_single_unit), the
  model bench stopped with "no rising crossing of 1.72 V" instead of printing a detection
  figure, and a stopped run does not count as a caught fault.
- Cause: the core's boost measure opens the stress window 0.5 ns after VDDWL passes
  VDD + 0.1 V, and a boost of about 90 mV never gets there.
- Fix: the window opens at half the lift where the lift is below 0.2 V, and a lift below
  10 mV still stops the run as no kick. Boosts of 0.2 V and more keep the window and the
  figures they had. With the fault the model then reads 0 % detection at tt (boost 86 mV
  in the model, 92 mV in the transient).

Trapezoidal integration without the step bound
----------------------------------------------

- Tried for CI time: the march with method=trap and ngspice's own step control, by hand in
  copies of a run folder (extracted core). It read 0 of 512 bits at tt (155.7 uA), 329 at
  ss and 128 at fast_n_slow_p_cold, in 17 to 19 minutes each with four runs side by side,
  against about 24 minutes for the gear runs with the 0.05 ns bound.
- Not taken. Every whole-macro deck keeps gear and the 0.05 ns bound.

Sense decisions inside one time step
------------------------------------

- Failed: the design review reran the sense firing at several time steps and found every
  whole-macro transient taking the latch's decision inside single 50 ps steps, where
  gear-2 and backward Euler can flip a regenerating difference (R22 in the design review).
  The crossing failure below ("Sense latch resolved at coarse time steps") was the step,
  not the circuit.
- Fix: no global step bound. A PWL source on a node of its own (to 1 MOhm) puts a
  breakpoint every 8 ps over each sense firing, from 0.1 ns before SAE to 0.45 ns after,
  and every 80 ps over the opening of each stress window, and ngspice's own control takes
  the rest of each cycle under a 1 ns bound. The sense combs sit where a probe read at the
  start of the same run fired SAE, so they follow each corner. The post-scripts measure the
  longest step over each firing (0.05 ns before to 0.40 ns after SAE) and each opening, and
  void a run whose SAE rose outside the cycles that fire or whose firing had a step over
  5 ps (50 ps at an opening, under half the boosted cell's regeneration time constant of
  415 ps at tt and 475 ps at ss, measured from a metastable bitcell at WL 1.92 V).
- First comb, teeth every 12.5 ps: ngspice cuts its step to a tenth of the gap after each
  breakpoint and then at most doubles it, so the last step before the next tooth reached
  about 0.53 of the gap, 6.4 ps. The teeth stand 1.6 steps apart (8 ps), which gives
  4.2 ps.
- Convergence: ``make convergence`` (``python3 benches/convergence.py``, three runs side by
  side, commit 82b835f, whose cells every later commit here keeps, extracted core) ran
  each bench at its step and again at half the teeth and half the loose bound (the benches march_half, access_half, weak_cell_half
  and bist_cosim_half). Its first table missed the march's and weak_cell's figures, which
  stand in the middle of their lines, so its parser was mended and the figures below read
  from the same runs' printed lines; the march's CPU seconds come from
  ``signoff sim signoff/ricbo.toml march --corner tt`` and ``... march_half --corner tt``
  run alone on the same cells. Every figure holds:

  ========== ======== ================ ========== ========== ======== ======= =========
  Bench      Corner   Figure           Step       Half step  Change   CPU s   CPU s, half
  ========== ======== ================ ========== ========== ======== ======= =========
  march      tt       bits_correct     512        512        0        906     1373
  march      tt       idd_ua           133.85     134.05     0.15 %   906     1373
  access     ss -40 C access_ns        2.4543     2.4543     0.00 %   217     257
  weak_cell  tt       weak_flips       1          1          0        206     305
  weak_cell  tt       neighbour_flips  0          0          0        206     305
  bist_cosim tt       map_bits_correct 16         16         0        858     1171
  ========== ======== ================ ========== ========== ======== ======= =========

  The longest step over any firing was 4.2 ps at the step and 2.1 ps at half the step, and
  over the stress window's opening 42 and 21 ps.
  The tolerances are those of the design review: bits identical, idd_ua within 0.3 %,
  access within 1 %.
- Each tooth costs about four time points. A read cycle of the march takes about 430
  points against 117 for a write cycle, and the march at tt about 900 CPU s (17,800
  points).

Offset run with whole amplifiers past its time-out
--------------------------------------------------

- Failed: the offset bench referred to the bitlines (112 whole amplifiers on seven copies
  of the control's read path, bitlines falling at the read's slew, 5 ps teeth over each
  firing) took 18.5 minutes at fast_n_slow_p (sense_margin, one run) and timed out at
  20 minutes in another; two of its 27 firings alone took 106 s at 125 ms a time step.
- Fix: the mismatch run holds each amplifier's front end (isolation, latch, foot and the
  two inverter stages behind each sense node), copied from the amplifier's netlist at every
  run, with GATE_B's left-out load as a capacitor. The teeth stand 8 ps apart as in the
  macro's benches. Two firings then took 31 s, and the whole sense_margin run at
  fast_n_slow_p about 8.7 minutes.
- Then failed: one instance's decision changed three times over the sweep, and the
  measured splits came in pairs (9.94 and 10.02 mV where 3 mV apart was meant): each
  decision moved the next slot's split by about 1.4 mV, because the 1 um bench precharge
  left the previous firing's sense-node charge on the bitlines. The lines also fell at
  0.70 of the read's slew, because the current was set for the 25 fF bitline alone.
- Fix: 3.5 ns slots, a 4 um bench precharge, and the current set for the 25 fF bitline and
  11 fF of isolation, sense node and bench precharge behind it.
- Then failed at ss and slow_n_fast_p (-40 C): an instance sat at its switching point at
  -39 mV, the edge of the sweep, and the latches were read at a fixed 1.25 ns, past the
  fine steps where SAE rises late.
- Fix: the sweep runs from -60 to +60 mV in 4 mV steps, and the latches are read at the end
  of each firing's fine steps, 0.40 ns after SAE.

Fine-step spans set by hand
---------------------------

- Failed: the sense comb (0.1 ns before to 0.45 ns after SAE), the span checked for fine
  steps about SAE (0.05 ns before to 0.40 ns after) and the stress comb were set by hand. A
  window that started at SAE's midpoint would have missed the start of the regeneration
  (R30 in the design review), and once measured, the weak cell's flip at ss ended
  1.496 ns after the kick, 4 ps inside the 1.5 ns end of the checked opening.
- Measured: sense_margin's split deck and weak_cell at each corner (commits 99741d4 and
  e518792, extracted core, device bypass on). A latch regenerates from SAE at a quarter
  of VDD until its nodes are 90 % of VDD apart, the earliest start and latest end over
  the reads and the 16 columns, both about SAE's midpoint. The weak cell regenerates from
  the kick until q - qb holds 90 % of its stressed level the other way (next note). The
  weak-cell runs are at 1.62 V and 25 C, where test mode is allowed, so fast_n_slow_p cold
  repeats fast_n_slow_p there.

  ================== =============== ============= =========== ========== ==========
  Corner             Latch start ps  Latch end ps  Kick ns     Flip zero  Flip end
                                                   after edge  ns         ns
  ================== =============== ============= =========== ========== ==========
  tt                 -22.9           122.3         3.11        0.707      1.296
  ss                 -31.9           176.5         3.77        0.814      1.496
  ff                 -21.6           103.3         2.62        0.624      1.137
  fast_n_slow_p      -28.6           153.8         3.23        0.840      1.483
  slow_n_fast_p      -23.3           144.4         3.07        0.639      1.192
  fast_n_slow_p cold -34.1           172.1         3.23        0.840      1.483
  ================== =============== ============= =========== ========== ==========

- Fix: the firing span is 0.05 ns before to 0.21 ns after SAE, 16 ps before the earliest
  start and 30 ps (17 %) past the latest end (180 ps at ss in later runs). The sense comb
  runs from 0.10 ns before to 0.24 ns after the probe's SAE, because a read's SAE lands
  from 29 ps before the probe's to 27 ps after it. The firing span first ran to 0.22 ns
  and the comb to 0.27 ns (commit cd6ffb1); both were cut by 10 and 30 ps to bring CI
  nearer its budget (note "CI time"). The first comb ran from 0.07 ns before to 0.24 ns after, from the march at tt
  (-8.4 to +1.0 ps) and access at ss (-5.6 to +3.7 ps). In bist_cosim at tt every read
  after a test read fired 13.3 ps late, and one at half the step 26.7 ps late, so that
  read's firing span ran past the comb onto 4.1 ps steps: the comb's end went to 0.27 ns,
  and the half-step runs now check their steps against half the limits, which the benches
  had checked against the whole ones. Then the whole CI of commit a69cdc3 voided weak_cell
  and bist_cosim at ff and fast_n_slow_p (a firing with a 30.2 ps step): at 1.62 V the
  probe, which runs on loose steps, put SAE 21 to 29 ps later than the finely stepped reads
  fired, the probe's own cycle included. The comb's start went to 0.10 ns before.
- The opening span is 0.1 ns before to 1.9 ns after the kick. The kicks come 2.6 to 3.8 ns
  after the rising edge but only 1.28 to 1.81 ns after the probe's SAE, so the stress comb
  moves with the probe as the sense comb does, from 1.05 to 3.85 ns after the probe's SAE
  (2.8 ns, against 3.7 ns for a comb fixed to the rising edge). Each kick must fall early
  in its own test read. sense_margin prints the latch span and weak_cell the flip span at every
  corner, and each voids its run where the span leaves the checked one. The march at tt
  fell from 17,872 to 13,774 time points.

Weak cell's flip measured against VDD
-------------------------------------

- Failed: the first flip span waited for q - qb to pass 90 % of VDD the other way, and at
  ss and slow_n_fast_p found it only 7.7 and 8.1 ns after the kick, when the word line
  fell.
- Cause: with the word line boosted the pass gate holds the low node up, so the flipped
  cell holds q - qb at 1.39 V (0.86 of VDD) at ss until the word line falls.
- Fix: the span ends where q - qb passes 90 % of the level that it holds just before the
  falling edge.

Split at SAE set by the loose step
----------------------------------

- Failed: with the new sense windows, split_sigmas at ss moved from 16.834 to 16.473
  (-2.1 %), past the 2 % that the convergence table allows.
- Cause: the split at SAE depends on when the word line, the replica and SAE move against
  the bitlines' fall, and ngspice's own step control integrates those edges. Runs of
  sense_margin's split deck at ss on the same cells (extracted core, bypass on; "scale"
  halves or quarters the teeth and the 1 ns loose bound):

  ====================================== ======== ========== =============
  Step control                           Points   Split mV   SAE after edge
  ====================================== ======== ========== =============
  old windows                            1519     240.28     1.999 ns
  old windows, scale 0.5                 2489     236.39     1.998 ns
  new windows                            1140     235.46     1.995 ns
  new windows, scale 0.5                 1709     234.35     1.995 ns
  new windows, scale 0.25                2874     228.94     1.995 ns
  new windows, 20 ps bound everywhere    5587     230.92     1.955 ns
  new windows, 10 ps bound everywhere    10527    231.77     1.941 ns
  new windows, 20 ps development comb    1678     234.87     1.962 ns
  new windows, 10 ps development comb    2247     231.76     1.959 ns
  the same, scale 0.5                    4024     229.66     1.961 ns
  ====================================== ======== ========== =============

  With a 10 ps bound everywhere the split came to about 231 mV, so the old windows' 240.3
  mV was about 4 % high and the new windows' 235.5 mV about 2 % high. The earlier
  half-step reruns had not shown it, because halving a 1 ns loose bound still leaves the
  edges coarse. The other whole-macro figures are edge times and bits, which held at half
  the step (convergence table).
- Fix: sense_margin alone puts a 10 ps comb over each firing cycle, from its rising edge
  to 2.1 ns after it (past the slowest SAE), and voids a run whose last 0.85 ns before
  SAE had a longer step. A first cut moved that comb with the probe's SAE, as the sense
  comb is moved, and ran without it during the probe: the finely stepped reads then
  fired SAE 50 ps before the probe's at ss, ahead of the sense comb, and the firing check
  voided the run (8.2 ps steps). The comb now stands still and the probe runs on it.

Offset search by bisection
--------------------------

The offset population's 31-slot sweep (-60 to +60 mV in 4 mV steps, one shared
differential) gave way to a bisection: every slot fires each amplifier at the middle of its
own bracket, six slots from +/-60 mV leave a 1.9 mV bracket, and the slots run as
transients of one ngspice process in pipe mode, with each amplifier's bitline sources set
by ``alter`` between them. Its first cuts failed in four ways (``signoff sim
signoff/ricbo.toml sense_offset`` at tt and ss, amplifier schematic):

- PULSE sources for each amplifier's bitlines stopped a slot at tt with "timestep too
  small" where about 200 pulses ended within a rounding error of each other. PWL sources,
  whose stop instant is written alike in every source, ran.
- With KLU and device bypass the population's operating point came out false at tt (SAE
  at 0.96 V, sense nodes at 1.07 V) and every instance ended at the edge of its bracket;
  KLU alone took 54 s of gmin stepping. The search uses the default solver, and each slot
  fails unless it starts idle.
- With bypass the bitline split at SAE less its set differential scattered from slot to
  slot by up to 0.80 mV over the instances (1.9 mV at most, twice the final bracket,
  against 0.01 mV without), and sigma moved 1.0 %, for no saving (166 CPU s either way).
  The search runs without bypass; the nominal run keeps it.
- A slot that fired from the operating point found the latch's tail at 1.375 V against
  1.15 V after a restore, and sigma came out 4.0 % below the sweep's at tt and 2.0 % below
  at ss. Each slot now reads once at -50 mV and restores before the read that is measured,
  as every slot of the sweep followed a read.

A latch still within VDD/2 of its midpoint at the decision instant halves its bracket by
its sign, and the final point is interpolated between the two firings that close the
bracket by their signed levels, as the sweep did: in the sweep at ss 197 of 3100 latches
were that close, all with the right sign. A zero or missing level, or a bracket still at
the +/-60 mV edge, voids the run. Against the sweep on the same samples (offsets of the
two correlate at 0.995 at tt and 0.99995 at ss):

======= ============ ============== ============== ============================
Corner  Sweep sigma  Seven slots    Six slots      CPU s (sweep, seven, six)
======= ============ ============== ============== ============================
tt      11.940 mV    11.756 mV      11.833 mV      436, 245, 198
                     (-1.5 %)       (-0.9 %)
ss      15.642 mV    15.552 mV      15.551 mV      487, 242, 191
                     (-0.6 %)       (-0.6 %)
======= ============ ============== ============== ============================

With seven slots, 0.94 of the 1.55 % at tt comes from the sweep's own 4 mV cells (the
search's offsets put on those cells give 11.867 mV), and at half the step the search gave
11.752 mV at tt (-0.03 %). The bench takes six slots, whose 1.9 mV bracket adds 0.2 % to
sigma squared at tt, to bring the whole CI within its budget (note "CI time").

CI time
-------

- Failed: the whole CI of commit bca9b41 took 374 CPU minutes (77.7 minutes on 8 cores),
  against a budget of 150 CPU minutes that keeps it inside 120 minutes on a 2-core
  machine. With the 0.05 ns bound each march and each co-simulation took about 25 CPU
  minutes.
- Attempt 1: the breakpoint combs in place of the global bound (note "Sense decisions
  inside one time step"). The march at tt took 884 to 899 CPU s (about 15 minutes) in
  this session's runs, and read access at ss 302 CPU s for both temperatures.
- An earlier attempt, the march with trapezoidal integration and no bound, read wrong bits
  (note "Trapezoidal integration without the step bound") and was not taken.
- Attempt 2: the offset run of sense_margin on amplifier front ends with 8 ps teeth
  (note "Offset run with whole amplifiers past its time-out"): sense_margin at
  fast_n_slow_p from 1100 to 520 CPU s.
- Result: the whole CI of commit 0f1440f on a fresh clone with an empty HOME took 249.3
  CPU minutes (user plus system, /usr/bin/time around .ci/run) and 51.9 minutes of wall
  time on 8 cores, SIGNOFF PASS for both configurations. By bench (the README's table):
  march 80.0, bist_cosim 67.0, sense_margin 56.7 and weak_cell 16.0 minutes, the rest under
  8 each. Each march and each co-simulation takes about 15 minutes, over half of it in
  the combs' time points.
- A second whole CI, of commit a2a6b52, gave the same figures in 244.6 CPU minutes and
  50.8 minutes of wall time.
- Status after three attempts: not met, 249.3 CPU minutes against 150; it stays on the
  pending list. What is left would need fewer time points a firing than a breakpoint
  comb gives (about four a tooth), or fewer whole-macro runs, which the rows do not allow.
- Attempt 4: device bypass in every whole-macro deck, combs that span only the measured
  regeneration (the sense comb from 0.55 to 0.34 ns a firing, the stress comb from 3.7 to
  2.8 ns a test read and moved with the probe), and the offset search by bisection in six
  slots in place of the 31-slot sweep (notes "Fine-step spans set by hand", "Split at SAE
  set by the loose step" and "Offset search by bisection"). Scratch runs of the access deck
  at ss and -40 C measured bypass alone at 63.5 s of analysis against 79.8 s without (the
  same 7,924 Newton iterations with bypass), and showed that tolerances were no lever:
  abstol at 1e-10 left the iterations as they were, trtol at 10 and trapezoidal
  integration cut them by 8 and 12 % but left a firing with too long a step.
- Convergence: each change was run against the run before it, and the final decks at half
  the step, with ``signoff sim`` on the same cells (extracted core). The columns are commit
  a20ab45 (march, access, weak_cell and bist_cosim from the table above, sense_margin rerun
  on that commit), commit 99741d4 (bypass alone), the whole CI of commit 12d956d, and
  commit 2a5f3d7, whose decks are those of 12d956d, at half the step. CPU seconds are
  those of each run (wall seconds of the run folder in the CI run); the second column's
  runs shared the machine with up to nine others and read about a fifth high.

  ============ ========= ================ ========= ========= ========= ========= ======================
  Bench        Corner    Figure           a20ab45   Bypass    Final     Half step CPU s (each column)
  ============ ========= ================ ========= ========= ========= ========= ======================
  march        tt        bits_correct     512       512       512       512       906, 633, 572, 671
  march        tt        idd_ua           133.85    133.93    134.00    134.02
  access       ss, -40 C access_ns        2.4543    2.4538    2.464     2.4574    217, 116, 107, 117
  weak_cell    tt        flips, neighbour 1, 0      1, 0      1, 0      1, 0      206, 150, 146, 154
  bist_cosim   tt        map_bits_correct 16        16        16        16        858, 551, 608, 610
  sense_margin ss        split_sigmas     16.921    16.834    15.882    15.772    607, 551, 388, 471
  ============ ========= ================ ========= ========= ========= ========= ======================

  Against the tolerances (bits identical, idd_ua 0.3 %, access 1 %, split sigmas 2 %),
  bypass moved idd_ua by +0.06 %, access by -0.02 % and split_sigmas by -0.5 %. The final
  decks moved idd_ua by +0.11 % and access by +0.39 % against a20ab45, and every figure held
  at half their step (idd_ua +0.01 %, access -0.27 %, split_sigmas -0.69 %). split_sigmas
  at ss fell 6.1 % against a20ab45, past the 2 % that the table allows: its split at SAE
  went from 242.1 to 229.5 mV, because the old figure was about 4 % above a run with a
  10 ps bound everywhere (note "Split at SAE set by the loose step"), and its offset sigma
  from 14.30 to 14.45 mV. It is the old figure that had not converged. With the first
  windows (sense comb 0.07 ns before to 0.24 ns after SAE, no development comb, commit
  e518792) the march at tt gave 512 bits and 133.94 uA, access 2.4614 ns, weak_cell 1 and
  0, bist_cosim 16 and sense_margin 16.473. The offset search against the sweep is in its
  own note.
- Device bypass stays off where it moved a figure: in the offset search (note "Offset
  search by bisection") and in the model's populations, where at tt the tail check's flip
  threshold went from 10.1 to 6.1 mV and one of 24 tail calls changed, for no saving. The
  SNM population gave the same figures with it at tt.
- Result: the whole CI of commit cd6ffb1 (sense comb to 0.27 ns, firing span to 0.22 ns,
  seven search slots) took 152.0 CPU minutes and 32.7 minutes on 8 cores; that of commit
  12d956d, which does a little less, took 177.2 CPU minutes and 38.6 minutes. Both ended
  SIGNOFF PASS for both configurations. Every bench took longer in the second run (march
  46.1 against 47.4 minutes, bist_cosim 39.6 against 50.9, sense_margin 27.8 against
  31.1), with nothing else running, so a run's CPU time on this machine varies by about a
  sixth. A whole CI before that one, of commit a69cdc3, failed: weak_cell and bist_cosim
  were voided at ff and fast_n_slow_p by a firing outside the sense comb (note "Fine-step
  spans set by hand"); it took 139.1 CPU minutes up to its stop.
- Status after four attempts: not met, 152.0 to 177.2 CPU minutes against 150, from 244.6
  to 256.9 before. A 2-core machine would take about half of that, inside CI's 120
  minutes. It stays on the pending list.
- Attempt 5, with the drawn blocks: the whole CI of commit 5a3a781 took 202.6 CPU minutes
  and 42.5 minutes on 8 cores up to its stop (the amplifier's configuration failed, so
  the core's, about 4 CPU minutes, did not run). The new work is the column's and the
  amplifier's configurations (about 4 and 9 CPU minutes with their faults in their own
  runs), the offset population with 22 devices an amplifier against 15, and the sense
  comb 50 ps longer. Not met; on the pending list. The next levers stay those above: one
  continuous transient for the offset search, and a finer probe for a shorter sense comb.
- ``make`` (the netlists and the march at tt) took 11.0 CPU minutes alone on a clone of
  commit 12d956d, against 8; the march at tt took 8.4 CPU minutes beside five other runs
  (commit 80227e0) and 9.5 in the CI run of 12d956d. Not met, on the pending list.

Word line turned off long after SAE
-----------------------------------

- Failed: in an access read at ss, 1.62 V and -40 C the selected word line fell below
  10 % of VDD 540.5 ps after SAE, and the lower bitline of a read at ss went down to
  0.864 V against a split of 229 mV at SAE. The 0.84 um turn-off nfet fought the output
  pfet, whose gate rose through a 0.42 um pull-up.
- Fix: in each driver row of the core the NOR2's WLOFF nfet is 1.0 um, the pull-up of the
  output pfet's gate 1.68 um and the turn-off nfet 3.0 um. WLOFF carries about 200 fF, so
  its driver in the control went from 8 to 32 um (at 8 um WLOFF itself reached 90 % of VDD
  270 ps after SAE), with the saeb nfet that drives it from 4 to 8 um.
- Failed on the way: the heavier select node delayed the word line's rise by 40 ps while
  SAE moved 18 ps, so the split at SAE fell from 229.5 to 172.9 mV at ss. Fix: the output
  pfet from 2.5 to 2.75 um.
- Failed on the way in the layout: the turn-off gate's metal1 ran over the taller nfet's
  strips and shorted WLOFF to VSS and every word line in LVS; the 1.68 um pull-up's own
  n-well left notches under the row well (nwell.2a); at 2.0 um the pull-up's gate contact
  broke poly spacing. Fix: the gate is reached on metal3 from the WLOFF strap, the row
  well's depth follows its widest pfet, and the pull-up stays at 1.68 um, which turned the
  pfet off as fast as 2.0 um did.
- Result, schematic column and amplifier with the drawn core (``signoff sim`` runs of
  each bench at one corner, before on the old sizes and after):

  ============================================ ============== ==============
  Figure                                        Before         After
  ============================================ ============== ==============
  wl_off_after_sae_ps, ss, 1.62 V, -40 C        540.5          113.9
  wl_off_after_sae_ps, ss, 1.62 V, 125 C        608.6          152.3
  access_ns, ss, -40 and 125 C                  2.464, 2.306   2.493, 2.342
  bitline_min_v, ss                             0.8635         1.3148
  split_mv and split_sigmas, ss                 229.47, 15.88  241.20, 16.49
  idd_ua, tt                                    134.0          134.6
  boost_low_mv, boost_high_mv, tt               289.87, 291.55 286.53, 287.97
  core_boost_mv, ss, tt, ff (ricbo_wlcore)      295.2, 289.0,  293.0, 286.3,
                                                280.5          277.2
  ============================================ ============== ==============

- Supply current did not fall, although the lower bitline at tt swings 0.43 V less: WLOFF's
  own charge (about 200 fF at VDD in every read) and the wider saeb path take back what the
  bitlines save. This is an estimate from the charges, not a measured split by block.
- Open: at ss and 125 C the word line is below 10 % of VDD 152.3 ps after SAE, just past
  the 150 ps that holds at -40 C. The turn-off nfet's tail limits it there, and a wider
  nfet needs a second finger beside the output pfet.

Test clamp too weak for its droop row
-------------------------------------

- Failed: with the 8 um clamp, a test read held the pulled bitline 40.1 to 55.6 mV below
  VDD over the stress window (column bench, schematic column, 16 drawn cells, far word
  line at VDD + 350 mV, 1.62 V, 25 C), against at most 30 mV. A 16 um clamp gave 27.6 mV
  at fast_n_slow_p, too close to the limit.
- Fix: 20 um a bitline, in four 5 um fingers on two shared drains. The drawn strip holds
  16.2 to 22.0 mV over the five corners. In the macro's boost deck at ss and
  fast_n_slow_p (scratch runs with the bitlines saved) the bitlines sat 15.4 and 19 mV
  below VDD in the stress window. CLAMP_N falls 0.4 ns before the word line rises at both
  corners, with the clamp gates now about 730 fF.
- Still seen: as CLAMP_N falls, the clamp's gate-drain charge pulls every bitline down by
  up to 60 mV for a few hundred picoseconds, before the word line rises. It recovers
  before the word line is at VDD.

Drawn column strip over the supply-current budget
-------------------------------------------------

- Failed: the first drawn strip (6.2 x 25.0 um, the flop in three rows under the clamp)
  took the march at tt from 136.76 uA (20 um clamp, schematic column) to 163.64 uA
  against at most 150 uA. Its flop's internal nets carried 35.3 fF of wiring (ck and ckb
  about 6 fF each) and each bitline 8.5 fF, all switched in every write.
- Cause: long vertical runs of the flop's nets between three rows, and 25 um of bitline
  through the strip.
- Attempt 2: the flop split over two rows about the clamp, 153.07 uA (ck, ckb and mb
  crossing the clamp on metal2). Attempt 3: the flop in one row, 150.85 uA. Attempt 4:
  ck's tracks moved out of the gap between the diffusions, 148.43 uA.
- Fix: a strip of 6.2 x 11.7 um, the flop (but its dqb inverter) as two shared-diffusion
  chains in the lower row, the clamp's eight fingers turned across the strip, write
  driver and precharge in the upper row. The flop's nets carry 14.9 fF in all and each
  bitline 4.26 fF. The march at tt draws 148.19 uA before the word-line turn-off repair
  (the column's own worktree run). The flop is typed into the column's schematic with the
  drawn junctions, so that the control's six flops keep theirs.
- Still open: a third of the 11.4 uA above the schematic column is the flop's clock nets,
  a third the bitlines and the rest the master latch and the straps (a column-only
  activity deck that tracked three march runs within 0.3 uA).

Drawn sense amplifier in the macro
----------------------------------

- Drawn as a two-row cross-quad with the latch pair and the foot in 1 um fingers and four
  dummies, the amplifier's own row holds (systematic offset of at most 0.357 mV at every
  corner, whole bracket inside 2.0 mV). Two fingers a side raised the offset sigma at tt
  from 11.9 to 15.3 mV (sense_offset, 100 samples), more than the 22 % that the kit's
  sigma Vt alone gives for 1 um against 2 um.
- Failed: balance. The first extraction put 6.79 fF on SBL against 7.02 fF on SBLB (TAIL
  crossed only SBLB's channel track, drops were uneven, a VSS line had no mirror, ISOLATE
  sat over one track), +3.9 mV at tt. 0.1 fF on SBL moves the offset by 38 to 51 mV/fF,
  because the latch turns the sense nodes' common-mode fall into a differential. Fix:
  mirrored drops and lines, TAIL over both tracks, ISOLATE over the PMOS, and SBL's low
  track lengthened by 1.05 um. SBL and SBLB now extract at 6.6915 and 6.6914 fF.
- Failed: LVS counted 19 nfets against 17, because signoff keeps a dummy whose gate is on
  VSS and whose ends are both on the drain net. Fix: the dummies are in the schematic.
- Failed: the bench's decisions were voided with the decision 0.7 and then 1.5 ns after
  SAE: latches started within 0.05 mV of their switching point were still under VDD/2.
  At ss they grow with a time constant near 0.6 ns once the fast phase is over. Fix: the
  decision at 6.5 ns. With 5 ps steps over all of it the configuration took 1680 CPU s;
  now the steps are 5 ps to 0.45 ns after SAE (the fast phase ended by 0.30 ns at every
  corner), 25 ps to 1.05 ns and 50 ps after, and every step after 0.40 ns is checked
  against each undecided latch's growth in the run (at most 1.61 at ss against 1.65).
  559 CPU s for the whole configuration. The half-step rerun at ss moved the bracket by
  0.07 mV, less than its width.
- Failed, not mended: in the macro the first drawn amplifier took the march at tt from
  163.6 to 183.7 uA (with the first column strip), because its nets carried about 50 fC a
  column a read of wiring (sense nodes 8.54 fF each). The redraw cut the sense nodes to
  6.69 fF (about 2 fF of it SBL-SBLB coupling inside the quad), GATE_B to 2.18 fF a
  column and the SR-latch nets to 1.8 to 3.7 fF. With it the macro's latches at ss
  regenerated until 391 ps after SAE, outside the 0.21 ns span that has the fine step,
  against 179 ps with the schematic amplifier, so sense_margin voids the run. The macro
  therefore simulates the amplifier's schematic (with the drawn fingers, dummies and
  junctions) and keeps the estimates of SAE, GATE_B and ISOLATE. Next: a quad whose
  tracks do not couple the sense nodes, rows with shared diffusions, and a stronger
  latch PMOS pair against the heavier nodes.
- Failed: even the schematic amplifier, with the drawn fingers, dummies and junctions,
  regenerated until 215.8 ps after SAE at ss, past the firing span's 0.21 ns, and
  sense_margin voided its run. Fix: the firing span runs to 0.26 ns and the sense comb to
  0.29 ns after SAE (44 ps, 20 %, past the latest end, as before). sense_margin at ss
  then gave a split of 172.14 mV (the drawn column's bitline is heavier, so the bitlines
  fall at 0.92 against 1.26 V/ns), an offset sigma of 18.16 mV against 14.45 mV, 9.48
  split sigmas against 15.88, and a lowest bitline of 1.331 V. The march at tt drew
  149.65 uA with 512 of 512 bits (``signoff sim`` of each bench, extracted core and column,
  schematic amplifier). The half-step reruns of the convergence table were not repeated
  on the new spans.
- Failed, not mended: the whole CI of commit 5a3a781 read the drawn amplifier's systematic
  offset at ss as 2.31 mV against at most 2.0 (0.23 to 0.36 mV at the other corners),
  where its own worktree had read 0.154 mV. The bench copies the control's read path, and
  the word-line turn-off repair had widened its saeb nfet (4 to 8 um) and WLOFF driver
  (8 to 32 um) in between. The same bench with the control of commit fce869c reads
  0.154 mV at ss again (``signoff sim signoff/ricbo_senseamp.toml senseamp --corner ss``),
  so the drawn amplifier's offset turns with the SAE edge that the read path gives it,
  which no balanced pair of sense-node capacitances shows. Not analysed yet; the row and
  its planted fault are on the pending list.
