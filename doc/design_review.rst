Design review
=============

The plan was reviewed against the specification and its locked limits before any
design work, by hand calculation of concrete failing cases. No limit was eased. The
table keeps each finding with its fix and the run that must show it. Where that run
does not exist yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - MP_TEST opened while WL[A] was still at 50 to 80 %, so the rest of the word-line
       charge came from the floating VDDWL and took 65 to 160 mV off the boost.
     - blocks boost_low and the model's boost agreement
     - A delay line from the far end of DWL turns MP_TEST off once WL[A] is within 1 %
       of VDD (tap 1) and fires the kick at least 100 ps later (tap 2). Cp is kept under
       25 % of Ctot. The model's boost carries a C_WL term.
     - The wlcore block bench prints the VDDWL sag before the kick and a run with the
       kick held low. The boost bench prints VDDWL just before the kick on the whole
       macro. The planted fault release_from_raw_dwlf (MP_TEST released from raw DWLF in
       the schematic and the layout script) fails core_boost at every corner in the
       core's analog configuration (168 to 208 mV on the extracted core).
   * - R2
     - Weak cells sit far out in the tail, so plain sampling of the model finds none and
       detection becomes 0/0.
     - blocks model_detection
     - Importance sampling around the most probable weak point, at least 1000 effective
       weak samples, a 95 % lower bound printed. The weak point turned out to lie about
       48 sigma out, so the samples are drawn along lines through it (line sampling),
       which covers both lobes.
     - tests/test_model_statistics.py: the estimator on a bivariate normal with r = 0.9
       and weak at 5 sigma against the closed form, both lobes in either order, and a
       population with no weak cell, which must fail. The model bench prints
       weak_effective and detected_low95_pct at every corner and stops below 1000
       effective samples.
   * - R3
     - An unsigned butterfly square is never negative, so a cell whose lobe has gone
       reads 0 and no flip threshold can be set below it.
     - blocks model_detection
     - The butterfly code returns a signed margin, negative once a lobe has gone.
     - Butterfly tests with +20 and -20 mV lobes in both orders (tests/test_butterfly.py).
   * - R4
     - With transparent-low input latches, the inverse data of the next row reached the
       write drivers before WL[r] fell at ff, so row r took row r+1's pattern.
     - risks the function rows and the fail map
     - A, WE, TEST and D are captured by rising-edge flip-flops, and precharge starts only
       after WLEN falls.
     - The march bench at every corner. The input-edge sweep at ff and ss, from 100 ps
       before to 300 ps after the falling edge (make input-edges, recorded in the note
       "Crossing corners and input edges"). bist_cosim at every corner, with the
       controller in d_cosim launching the pins through bridges of 30 ps and kit buffers.
   * - R5
     - A precharge device wide enough to clamp the bitlines in a test read switches
       0.5 to 0.85 pF a cycle and breaks the supply-current limit.
     - risks supply_current
     - A static clamp PMOS on each bitline, gated by the captured TEST and not WE. The
       clocked precharge stays at 1.0 um.
     - The march bench's idd_ua at tt. Bitline droop in a test read is not printed yet.
   * - R6
     - The kit's sf and fs sections hold fast NMOS with slow PMOS and the reverse, against
       its own header comments, so the read-worst skew was run hot as the wrong one.
     - risks snm_field
     - Corners named by their data: fast_n_slow_p (kit sf) at 1.62 V and 125 C, and
       slow_n_fast_p (kit fs) at 1.62 V and -40 C.
     - snm_mismatch and march at both corners. The crossings run (make crossings) has
       both skews at their other temperature end, where the access and sense-amplifier
       benches run, recorded in the note "Crossing corners and input edges". The SNM
       population keeps its rows' 125 C there. The march there reads 512 of 512 bits at
       slow_n_fast_p_hot and 496 at fast_n_slow_p_cold, which is on the pending list.
   * - R7
     - Read all, read-write, read all gave 768 bits against a locked 512.
     - blocks the function rows
     - Checkerboard into every row; row by row read it and write the inverse; read
       every row: 32 reads, 512 bits.
     - march prints bits_read; the deck variant with one column written inverted
       (tests/cases) must print fewer than 512.
   * - R8
     - A skew on one side shrinks only one lobe, so for half the placements the
       checkerboard stores the state that is not stressed and the cell never flips.
     - risks weak_cell_flips
     - weak_cell runs checkerboard, test read, read, then the inverse, test read, read,
       and counts the skewed cell once.
     - weak_cell at every corner, skew on the left half-cell, and weak_cell_right at tt
       with the skew on the right half-cell (make weak-right, recorded in the note
       "Crossing corners and input edges").
   * - R9
     - With Q reset to 0, writing and reading 0 gives no Q edge, and the access measure
       fails.
     - risks read_access
     - The access deck reads two rows holding inverse words, so every Q toggles both ways
       on every read after the first.
     - access at ss, both temperature ends.
   * - R10
     - 305 mV less 13 % spread less 10 mV droop gave 255 mV at the crossing of cap low
       with slow transistors.
     - risks boost_low at the crossings
     - Cp under 25 % of Ctot and a nominal boost of 310 mV.
     - The boost and core benches at the crossings, ss with res and cap low and ff with
       res and cap high among them, on the extracted core (make crossings, recorded in
       the note "Crossing corners and input edges"): lowest boost 278.0 mV at ss with res
       and cap low.
   * - R11
     - TEST at 1.98 V lifts the word line to about 2.35 V for 9 ns a row.
     - degrades the product
     - Test mode is restricted to 1.62 V in the datasheet, and the controller asserts TEST
       only in a started self-test. A second enable pin was not taken because the
       specification names one test pin.
     - make test-overstress records the word-line peak with TEST at tt: 2.124 V at 1.8 V
       and 2.335 V at 1.98 V on the extracted core, above the 1.98 V ceiling at both
       (note "Crossing corners and input edges"). The datasheet restricts test mode to
       1.62 V. bist_rtl checks on every clock edge that TEST is never high outside a
       pass or in a write cycle.
   * - R12
     - The kit multiplies nfet threshold mismatch by a size factor, so a 1/0.15 latch has
       about 33 mV offset sigma, only 6.1 sigma at a 200 mV split.
     - risks sense_split and snm_field
     - Cell and sense amplifier sized from the kit's expression.
     - sense_margin and snm_mismatch at every corner.
   * - R13
     - alter on a kit device's delvto replaces the whole expression and drops the corner
       shift and the mismatch draw.
     - risks the weak_cell rows
     - The bench reads each device's delvto first and adds the skew to it. The skew search
       runs at 125 C.
     - weak_cell prints delvto before and after the skew.

Review of the first cut
-----------------------

The first cut of the whole macro was measured by a whole sign-off run on the schematic and
by reading its waveforms. The findings below came from that reading and from one more
review of the revised plan. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - The word line stayed up about 380 ps after the replica trip (SAE logic, WLEN,
       predecoder, row NAND2, driver), so every read swung one bitline of each column by
       1.25 V at tt.
     - risks supply_current
     - WLOFF is taken from the replica trip beside the SAE buffer. In each row's driver it
       lifts the output pfet's gate through a NOR2 and pulls the word line low. RBL stays
       above the trip in writes and test reads, so WLOFF acts in normal reads only. The
       split at SAE is accepted and the sense amplifier is sized for it (R17).
     - sense_margin prints bitline_min_v: 0.761 V at tt in the CI run of commit 4367aa5
       (extracted core), short of the 0.9 V wanted; the wlcore bench prints wl_off_ps;
       march and access at every corner.
   * - R15
     - At ss the kick node rose over about 1.2 ns, so the stress window caught the word
       line still rising and boost_low read 272 mV against a settled 306 mV.
     - risks boost_low on the extracted core
     - The kick NAND2 drives two tapered inverters and a 12 um kick inverter.
     - The boost bench and the core's analog configuration (core_boost) at every corner on
       the extracted core, with the same stress window in both.
   * - R16
     - The core bench loaded its selected driver with 0.5/0.18 pass gates, a third of the
       cells' gate area.
     - risks core_boost and snm_boost_shift
     - The bench loads the selected row and the dummy word line with 16 ricbo_bitcell
       instances and the array's wire estimate.
     - core_boost; snm_mismatch takes its boost from the same bench.
   * - R17
     - The 4/0.25 latch pair had 6 mV of offset sigma against a split of at least 556 mV,
       while its firing charge was the largest supply-current term.
     - risks supply_current
     - The amplifier is sized for the split it sees, with 15 sigmas of margin at the worst
       corner.
     - sense_margin at every corner; sense_offset; march idd_ua at tt.
   * - R18
     - The cuts of R14 and R17 reach about 15 of the 40 uA that supply current needs, and
       the booster's delay line toggled in every normal read.
     - blocks supply_current
     - The delay line's input is a NAND2 with TEST, so it stays still in normal reads.
       Further cuts are chosen from a measured split by block at tt.
     - march idd_ua at tt; the split by block in the design failures note.
   * - R19
     - The model's charge-conservation boost left out MP_TEST's release charge, about
       28 mV.
     - blocks the model's boost agreement
     - The model adds the release charge over the total capacitance, Q_rel taken from
       the VDDWL step at MP_TEST's release in the booster's block run.
     - model_boost_agreement at every corner (the model bench prints q_release_fc and
       model_boost_mv beside core_boost_mv). The planted fault cc_single_unit (Cc drawn
       and netlisted as one unit) fails model_detection.
   * - R20
     - Interleaved MIM units at the minimum capm spacing broke the bottom-plate spacing of
       the KLayout deck (capm.2b) and Magic's capm.11.
     - blocks the core's DRC
     - Every unit sits on one 4.48 um pitch, and the Cc plates are joined on metal2
       outside the capm footprints.
     - DRC (KLayout and Magic) and LVS of the core's analog configuration.
   * - R21
     - A co-simulation of the controller with both patterns at five corners, 96 cycles
       of whole-macro transient each, would take CI past its time on a 2-core machine.
     - blocks every landing on such a machine
     - The controller takes a pattern input and keeps its fail bits over passes, so one
       map covers both stored states. The co-simulation at every corner runs the
       checkerboard pass only, with the skewed cell placed where the checkerboard stores
       its weak state, and the Icarus bench runs both patterns.
     - bist_cosim at every corner; bist_rtl with both patterns; the CI time in the
       README.

Review of the sense isolation
-----------------------------

The supply-current work added a control signal, ISOLATE, that drives the sense
amplifiers' isolation devices in place of SAE. It rises with SAE, keeps the sense nodes off
the bitlines while a write cycle's precharge is off, and falls four stages after SAE. The
change, with the word-line turn-off, went to one reviewer who had no part in it and who
worked by reading and hand calculation only. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The first cut held ISOLATE high for the whole of every write cycle, gated by the
       captured WE alone. After power-up with the WE flop in write, a sense node left
       low stays isolated through any number of writes, and at the first read it shares
       its charge onto a floating bitline, 0.45 to 0.52 V at 1.62 V. The split at SAE
       could then fall to 4 to 10 offset sigmas.
     - degrades the product
     - ISOLATE is gated by a NAND2 of the captured WE and PRE_N, so the isolation opens
       in every precharge, after writes too, and the sense nodes are restored with the
       bitlines.
     - Hand case only. The benches start from an operating point with CLK low, so no
       bench reproduces the power-up state.
   * - S2
     - A 0.84 um pfet raised ISOLATE at the start of a write, reaching 1.3 V about
       0.73 ns after CLK, while the written bitline passed 0.9 V at about 0.6 ns. The
       sense node on the 0 side followed its bitline to about 1.5 V and held there for
       the cycle, leaving its SR-latch input inverter close to half on.
     - risks supply_current
     - The pfet is 3 um, and the NAND2 of S1 takes the captured WE ahead of its
       complement.
     - march idd_ua at tt.
   * - S3
     - The delay chain behind ISOLATE's fall starts at saeb, beside the heavily loaded
       SAE stage, so at ff the isolation opens only about 10 ps after the foot is off,
       not four stages later.
     - degrades the product
     - Not taken. The SR gate closes about 30 ps after the foot, the sense node moves by
       less than the RESET inverter's trip in that window, and the cost is a few fC a
       column a read.
     - march at every corner (Q held between reads).
   * - S4
     - saeb now drives about 16 um of gate from a 0.84 um nfet, which adds 40 to 55 ps
       from the replica trip to SAE and 0.12 to 0.15 V of bitline swing.
     - degrades the product
     - Not taken. The split over offset sigma stays above 60 at every corner, and read
       access has 1.8 ns of slack at ss. This reason is superseded: those sigmas came from
       an offset taken away from the read's conditions (R23), and saeb now drives the SAE,
       ISOLATE and WLOFF drivers from a 4 um nfet (R24).
     - sense_margin and access at every corner.

Review of the converged decisions and the read path
---------------------------------------------------

A whole run of the macro with every locked row built was reviewed by rerunning the sense
firing at several time steps and by reading the netlists, benches and documents. The
findings R22 to R28 share one root: the amplifier fired late, on a large bitline swing,
through a PMOS isolation that stops passing low levels, and its decisions were integrated
inside single 50 ps steps. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R22
     - Every whole-macro transient took the sense latch's decision inside single 50 ps
       steps, where the integration can flip a regenerating difference, so a read's
       result could turn with the step.
     - blocks every whole-macro row
     - No global bound. Breakpoint combs give steps of at most 5 ps over each firing
       (8 ps teeth) and at most 50 ps over the opening of each stress window, placed by a
       probe read of the same run. The post-scripts void a run whose firing or opening had
       a longer step, or whose SAE rose outside the cycles that fire.
     - Every whole-macro bench prints firing_step_ps (and opening_step_ps where a test
       read runs); tests/test_deck.py; ``make convergence`` (march and weak_cell and
       bist_cosim at tt, access at ss -40 C, each rerun at half the step), its table in
       the design failures note; the march at the six crossings.
   * - R23
     - The offset was taken with the bitlines within 39 mV of VDD, ISOLATE tied to SAE
       and SAE from an ideal source, while in a read the lower bitline is far lower and
       the control's own sequence applies.
     - degrades sense_split
     - sense_offset holds seven copies of the control's read path, copied from its
       netlist at every run with the wire loads, each driving 16 amplifier front ends on
       bitlines that fall at the read's slew to its common mode at SAE. sense_margin
       passes the slew, the split and the fall of its own worst read at each corner, and
       prints the split at the latch's inputs beside the bitline split.
     - sense_margin at every corner (split_sigmas, latch_split_mv);
       tests/test_sense_offset.py.
   * - R24
     - A normal read's lower bitline fell to 0.761 V at tt, a 1.04 V swing, costing
       supply current and leaving the PMOS isolation near the level where it stops
       passing the split.
     - degrades supply_current and sense_split
     - Two replica cells instead of four, SAE driving the amplifiers' feet directly
       (two inverters fewer from the trip to the foot) and the word lines turning off
       beside SAE: SAE comes on a split of about 230 to 290 mV, and the lower bitline stays above
       0.85 V at every corner.
     - sense_margin's split_mv, bitline_min_v and latch_split_mv at every corner; march
       idd_ua; access at ss.
   * - R25
     - SAE, ISOLATE, PRE_N, CLAMP_N, WREN, CLKW, WLEN, WLOFF and the predecoded lines
       crossed the array with no wire load, and no Q pin had one.
     - degrades supply_current and read_access
     - cells/make_netlists.py puts 19 fF on every net that crosses the 16 columns, 11 fF
       on every net that crosses the 16 rows (0.19 fF/um over the drawn bitcell's pitch)
       and 8 fF on each Q pin; GATE_B, now shared, is among them.
     - tests/test_netlists.py checks that each named net has its load.
   * - R26
     - With R25's loads and the converged step the supply current at tt would stand near
       156 uA.
     - blocks supply_current
     - Measured by block at tt, then cut: the smaller read swing, FIRE and GATE_B shared
       by the 16 amplifiers, write driver and precharge at their smallest working sizes,
       no equaliser, the clamps on shared drains, the flops' output stages and the SR
       latch's gate and Q stages narrowed (design failures note, supply current).
     - march idd_ua at tt.
   * - R27
     - A test read draws a static current through the clamps against every boosted cell
       of the row, which no document stated.
     - degrades the product (test regulation)
     - The boost bench prints the supply current averaged over the stress window and its
       peak. The datasheet states both and the regulation that test mode needs; one run
       at ss with 5 Ohm in series with VDD is recorded in the crossings note.
     - boost at every corner (stress_idd_mean_ma, stress_idd_peak_ma).
   * - R28
     - CI took 286 to 374 CPU minutes, so it would run past 120 minutes on a 2-core
       machine.
     - blocks landing on such a machine
     - The global bound's removal (R22), and the offset run on amplifier front ends.
       The budget of 150 CPU minutes is not met (README, CI time).
     - The CPU table by bench in the README, from the last whole run; the ci_time row of
       signoff/pending.

Review of the plan beyond the specification
-------------------------------------------

With every locked row met, the plan for the work beyond the specification was reviewed
against the CI run of commit a20ab45, scratch runs of its benches and the built cells. R29
to R33 and R35 are built; R34 belongs to the assembled macro, which is not built yet, and
its row says so. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R29
     - A whole CI run took 256.9 CPU minutes, so on a 2-core machine it would run about
       128 minutes against CI's 120, and every drawn block adds benches.
     - blocks landing on such a machine
     - Device bypass in every whole-macro deck and in the populations, sense windows
       that span only the regeneration (R30), and an offset search that halves each
       amplifier's bracket every slot in place of the 31-slot sweep.
     - The convergence table in the design failures note (bypass, windows and search,
       each against the run before it, and a half-step rerun); the README's CPU table
       from a clean-clone run.
   * - R30
     - The sense windows were placed by hand: a window that started at SAE's midpoint
       would miss the start of the regeneration, and the offset bench took its window
       and decision instant from the macro's constants, although its slots near a
       switching point start the latch from under a millivolt.
     - degrades every whole-macro row
     - The regeneration was measured at the five corners and at fast_n_slow_p cold (SAE at
       a quarter of VDD until the latch nodes are 90 % of VDD apart), and so was the weak
       cell's flip after the kick. The spans checked for fine steps cover both at the
       slowest corner with about 25 % of margin. The offset bench keeps its own window
       and decision instant.
     - sense_margin prints the regeneration span and weak_cell the flip span at every
       corner, and each voids its run where the span leaves the checked one; the
       regeneration table in the design failures note.
   * - R31
     - A common-centroid latch pair with TAIL as the shared source puts both of SBL's
       drains beside the dummies and SBLB's in the middle: about 0.95 fF more on SBL.
     - would degrade sense_split once drawn
     - A two-row cross-quad, every drain an end diffusion beside one dummy, with the
       schematic and the offset population on the drawn finger sizes.
     - The drawn amplifier's configuration (its extracted SBL and SBLB, 6.6915 and 6.6914
       fF, are printed at every corner), and sense_offset and sense_margin on the drawn
       finger sizes and dummies. The macro still simulates the amplifier's schematic
       (signoff/pending, senseamp_in_macro).
   * - R32
     - A systematic offset below the search's last bracket reads as its middle, and 1 %
       of node imbalance gives 1.6 to 10 mV at the bitlines.
     - would leave the drawn amplifier's row unresolved
     - The amplifier's own bisection down to a bracket of at most 0.1 mV, passing only
       when the whole bracket lies inside 2.0 mV, with the extracted SBL and SBLB
       capacitances and the offset of 0.1 fF added to SBL printed beside it.
     - The drawn amplifier's configuration, bench senseamp, and its planted fault (SBLB's
       trunk drawn on to the strip's edge, 0.26 fF, caught at every corner).
   * - R33
     - The column's clamp holds the pulled bitline 39 to 47 mV below VDD in a test read
       (boost deck rerun with the bitlines saved), against the 30 mV that its budget
       allows, and no bench prints it.
     - would fail the column's row
     - About twice the clamp's strength, and the column's row on its extracted netlist
       with a 16-cell bitline, the far cell's word line at VDD plus 350 mV.
     - The drawn column's configuration, bench column (20 um clamp: 16.2 to 22.0 mV), and
       its planted fault (one BL clamp drain left floating, caught at every corner).
   * - R34
     - The core's drivers stand on a 5.0 um pitch against the array's 3.6 um rows, so the
       word lines cannot run straight into the array.
     - blocks the macro's assembly
     - The drivers redrawn at the row pitch, or as two interleaved columns at twice it.
     - Not built yet: the assembled macro.
   * - R35
     - At ss and -40 C the selected word line crosses VDD/2 371 ps after SAE, so the
       lower bitline falls 0.76 V where 0.24 V is sensed.
     - degrades supply_current
     - The WLOFF path in the core resized and redrawn, so that the word line is below
       10 % of VDD within 150 ps of SAE.
     - access_post, which fails the run if the word line is not below 10 % of VDD within
       150 ps of SAE at ss and -40 C (113.9 ps, 152.3 ps at 125 C, printed only);
       sense_margin's bitline minimum; the core's bench (wl_off_ps).
