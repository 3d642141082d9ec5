Design failures
===============

Each entry is a failure met while building the macro, with its cause and fix. A limit
that stays missed after three recorded attempts is kept here and stays on the pending
list with its best figure.

Supply current over the limit (attempt 1)
-----------------------------------------

- Failed: the march at tt (``signoff sim signoff/ricbo.toml march --corner tt``,
  schematic) drew 158.5 uA over the alternating write and read part, against at most
  150 uA.
- Cause: a read keeps the word line on for about 0.3 ns after SAE fires, so the
  discharging bitline of every column falls by about 1.3 V. Each bitline also carries
  the junctions of the 8 um test clamp and the 2 um write driver.
- Fix: not made yet. Cutting the word line from the replica trip rather than from the
  buffered SAE, and trimming the clamp and driver junctions, are the next steps. The
  row stays on the pending list with its figure.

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
