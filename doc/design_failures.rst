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
  8.95 to 9.54 mV). Each figure is from ``signoff sim`` of one bench at one corner on the
  schematic.

- Status after the step bound (see "Sense latch resolved at coarse time steps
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
