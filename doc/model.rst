Screening model
===============

The screening model predicts which cells the boosted test read rejects. A cell is weak
when its signed read SNM at the field worst case (1.62 V, 125 C, word line at VDD) is
below 30 mV, and the screen detects it when its signed read SNM at the test condition
(1.62 V, 25 C, word line at VDD plus the boost) is below the flip threshold. The model
gives the fraction of weak cells that the screen detects and the fraction of other cells
that it rejects.

The model lives in model/ and runs as the command bench ``model``
(``python3 model/bench.py``) at every corner. It takes every parameter from block runs
that it makes itself through the corner's header and netlist, and it is never fitted to a
figure that it is compared with.

Block runs
----------

One bench run at a corner makes seven ngspice runs, at most two at a time.

.. list-table::
   :header-rows: 1

   * - Run
     - Condition
     - Gives
   * - sweep_field, sweep_test
     - one ricbo_halfcell, mismatch off, 125 C and 25 C
     - device currents for the fits, and the corner's own delvto of each device
   * - boost_terms
     - the core bench's circuit, kick held low, 25 C, two transients
     - Ctot, Q_rel, C_WL, V1, droop, and one MIM unit
   * - wlcore_boost
     - the core bench's test read, 25 C
     - the transistor boost that the model is compared with
   * - population
     - 200 cells as half-cell pairs, mismatch on, 125 C
     - transistor field SNM and every device's delvto draw
   * - shifted
     - 24 cells near the weak points, mismatch on, 125 C
     - transistor field SNM of the tail cells
   * - flip
     - 17 skewed and the 24 shifted bitcells, test-read stress, 25 C
     - which cells flip

Devices
-------

Each cell device (pull-up pfet 0.42/0.5, pull-down nfet 1/0.5, pass gate nfet 0.5/0.5, read
from the netlist's ricbo_halfcell) has an EKV drain current with body effect. With
voltages referred to the bulk, and mirrored for the pfet:

.. math::

   V_P = V_G' - \phi - \gamma\left(\sqrt{V_G' + \gamma^2/4} - \gamma/2\right),\quad
   V_G' = V_G - V_{T0} - \Delta V_T + \sigma V_{DS} + \phi + \gamma\sqrt{\phi}

.. math::

   I_D = \frac{2 n \beta U^2 \left[F\!\left(\frac{V_P - V_S}{U}\right) - F\!\left(\frac{V_P - V_D}{U}\right)\right]
   \left(1 + \lambda (V_{DS} - V_{DE})\right)}{(1 + \theta V_{OS})(1 + k V_{DE})}

with F(x) = ln²(1 + e^(x/2)), U = m kT/q, n = 1 + γ/(2 sqrt(V_P + φ + 4U)), φ = 0.8 V,
V_OS and V_OD the smooth overdrives 2U ln(1 + e^((V_P - V_S,D)/2U)) and
V_DE = V_OS - V_OD, a smooth min(V_DS, V_DSAT). The eight parameters (V_T0, γ, β, θ, λ, σ, k,
m) are fitted by scipy's least_squares to the device's own DC sweeps at the corner, at
125 C and at 25 C separately. The residual is relative above a thousandth of the largest
current. The pull-up and pull-down are swept over gate and drain from 0 to VDD, the pass
gate over source from 0 to VDD with its gate from VDD - 0.1 to VDD + 0.45 V and its drain
at VDD.

A threshold shift ΔV_T enters as a change of V_T0. The kit's delvto adds to vth0, which
is negative for the pfet, so a pfet's threshold magnitude moves by minus its delvto
change. Shifts are taken against the delvto of the swept devices, which holds the
corner's own shift.

Cell
----

A half-cell's output solves KCL at its output node with the bitline clamped at VDD: the
pull-up current plus the pass-gate current equals the pull-down current. The net current
falls as the output rises, so eleven bisection steps between the rails and a final linear
interpolation solve every cell and input point at once. Two half-cells give the butterfly,
and the signed margin comes from ricbo.butterfly, the code the transistor benches use. The
sweep step is 5 mV, as in snm_mismatch, and 10 mV for the plain draws.

Mismatch
--------

Each device's threshold sigma is the kit's coefficient over the root of its area, with the
nfet size factor (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999). The coefficients
(3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8) are read from the model files that
the corner's header includes, and the pfet has no size factor there. The bench checks them
against the standard deviation of the 400 draws of each device in its own population run
and fails beyond 20%.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit sigma
     - Drawn sigma (400 draws)
   * - pull-up 0.42/0.5
     - 12.78 mV
     - 12.84 mV
   * - pull-down 1/0.5
     - 7.15 mV
     - 7.57 mV
   * - pass gate 0.5/0.5
     - 13.38 mV
     - 14.07 mV

Boost
-----

The word line's lift above VDD follows from charge conservation on the floating VDDWL:

.. math::

   V_{boost} = \frac{V_{DD} C_c + Q_{rel} - C_{WL}(V_{DD} - V_1)}{C_{tot}} - V_{droop}

- Cc is counted from the netlist that the bench is given: the cap_mim_m3_1 units between
  VDDWL and kick (five of 3 um by 3 um), times one unit measured by a voltage ramp in
  boost_terms, plus any extracted capacitance between the same two nets.
- Ctot is the charge of a current ramp on VDDWL (0.18 pC from 23.7 to 24.0 ns, where the
  kick would come) over the lift it makes, with the kick node held at VSS and row 0
  selected. The step lifts VDDWL by about the boost, so the junctions sit where they sit in
  a test read.
- C_WL is Ctot less the same measurement with row 0 left unselected while the dummy word
  line still fires.
- Q_rel is the VDDWL step at MP_TEST's release in the unselected run, times that run's
  capacitance.
- V1 is WL0 when the release signal passes 10% of VDD.
- The droop is WL0 at the opening of the stress window after the charge step, less its
  lowest value in the window.

boost_error_mv compares this with the lowest lift of WL above VDD over the stress window
of the core's own test read (wlcore_boost), which is the boost that snm_mismatch uses.

Flip threshold
--------------

Seventeen bitcells are skewed along the direction of the weak point, each by adding to
its devices' delvto, at scales where the model's boosted SNM runs from +24 to -40 mV in
4 mV steps. Their bitlines are held at VDD and their word line, through 1 kOhm, rises at
1 ns, is lifted by the model boost at 3.5 ns and falls at 10 ns, as in the core's test
read. The threshold is midway between the model's boosted SNM of the lowest cell that keeps
its data and the highest cell that flips. The run fails when no cell flips, every cell
flips, or a flip is out of order.

Statistics
----------

A cell is six standard normals, one a device. The weak points lie near 48 sigma from the
origin (41 at fast_n_slow_p), not the 4 to 6 sigma that the plan assumed, because the field
SNM sigma is about 5 mV against a 340 mV mean. The weak point of the q-low lobe is found by
HL-RF iteration with a one-sigma difference step, and the q-high lobe's is its mirror.

At that distance the weak density falls by e over 1/48 sigma along the weak direction,
which is 0.13 mV of field SNM, below the numerical noise of the butterfly margin. A normal
proposal centred on the weak point then gives a few tens of effective samples. We therefore
integrate along the weak direction exactly (line sampling):

- Each line is offset across the weak direction by a draw from a normal whose precision is
  I + beta P H P / slope, the second-order shape of the limit surface (H its Hessian by
  central differences at three sigma, P the projection across the direction). The
  precision is held at 1/4 or more.
- Secant steps find where the line meets the 30 mV surface, at distance c.
- The line's weight is phi(offset)/q(offset) times P(T > c), and its sample point lies at a
  distance drawn from the normal tail beyond c.

800 lines per lobe give about 1300 effective weak samples, and the bench fails below 1000.
The detected fraction is the weighted fraction of sample points whose boosted SNM is below
the threshold, with a one-sided 95% Wilson bound on the effective count. A population
without weak cells fails. Overkill comes from 2000 plain draws with a fixed seed, with a
95% Clopper-Pearson upper bound.

The estimator is tested on a bivariate normal with r = 0.9, weak at 5 sigma, against the
closed form (within 1%, both lobes, in either order), and on a curved surface against its
integral.

Checks against transistors
--------------------------

- Field agreement. The model's mean field SNM over the population run's 200 cells,
  evaluated on the same cells' printed delvto, against the transistors' mean.
- Tail calls. Twelve cells on the line from the origin to each weak point, at 0.7 to 1.25
  of its distance, have their offsets added to their mismatch draws at 125 C. The flip run
  gives each the same total delvto and the stored state of its weak lobe. The model's weak
  and detected calls on the same delvto are compared with the transistors' field SNM and
  flips, and printed as tail_calls_agree. This gates nothing.

Results
-------

``signoff sim signoff/ricbo.toml model --corner tt`` and the same at fast_n_slow_p, with
the extracted core (SIGNOFF_VDD 1.62 V, SIGNOFF_TEMP 125 C). The whole CI run of commit
bca9b41 gave the same figures at these two corners and met every model row at all five
corners (datasheet, "Results").

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast_n_slow_p
     - Limit
   * - detected_pct (95% lower bound)
     - 100 (99.79)
     - 100 (99.80)
     - >= 90
   * - weak_effective
     - 1294
     - 1360
     -
   * - overkill_pct (95% upper bound)
     - 0 (0.15)
     - 0 (0.15)
     - <= 2
   * - field_error_mv
     - 3.9 (338.4 against 334.4)
     - 2.3 (294.4 against 292.1)
     - <= 10
   * - boost_error_mv
     - 3.5 (285.5 against 289.0)
     - 1.8 (284.1 against 285.9)
     - <= 20
   * - flip_threshold_mv
     - 10.1
     - -5.7
     -
   * - tail_calls_agree
     - 24 of 24
     - 24 of 24
     -

At tt the booster terms are Cc 105.1 fF (five units of 19.84 fF and 5.9 fF of extracted
wiring), Ctot 648.1 fF, Q_rel 14.6 fC, C_WL 60.7 fF, V1 1.619 V and a droop of -0.3 mV (the
word line still creeps up in the window). The largest device fit error above 1% of the
device's largest current is 12% at tt and 16% at fast_n_slow_p (pull-up at 25 C, in
moderate inversion), and under 4% for the pass gate.

A bench run takes about 1.7 CPU minutes and 1.2 minutes of wall time.

Limits of the model
-------------------

- Detection and overkill sit far from their limits because the boost moves the SNM by
  about 70 mV while weak cells are 48 sigma out. The figures show that the screen works,
  not how much margin the tail statistics have at a weaker boost.
- The threshold and the tail check use the model's boost for the stress. The transistor
  boost enters only through boost_error_mv.
- The pfet fit error is largest in moderate inversion, which moves the inverter trip point
  and is the main part of the field error.
