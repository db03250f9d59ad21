===============================================
Sense Amplifier Offset and Supply-Step Benches
===============================================

1. Benches
==========

benches/offset.sp finds the input offset of one mismatch sample by bisection
inside one ngspice run, so that every trial sees the same drawn devices. The
read path is the one of the sense bench (benches/readpath.inc), with the split
BL - BLB applied as a drop of the lower bitline, but its read mux is the two
stand-in PMOS of benches/standin_mux.inc, not the column mux.
benches/search.ctl holds the search, which the supply-step bench shares.

The search runs as follows.

1. Both ends of the bracket are tried first. The trial at -200 mV must decide
   0 and the trial at +199.93 mV must decide 1, or the bench prints 999.
2. Eleven bisection steps follow, so the offset is found on a grid of
   0.195 mV.
3. Each trial reads v(Q) and v(Q_N) 2 ns after SAE crosses 0.5 VDD
   (t_decide). It decides only when one output is above 0.8 and the other
   below 0.2 of the cell's supply at that time.
4. A bisection trial that does not decide lies in the latch's metastable
   window around the crossing. It is retried one final step (0.195 mV) below
   and above. When the lower retry decides 0 and the upper decides 1, the
   crossing is taken at the undecided split and the search ends there.
   Otherwise the bench prints 999.

Until this change any trial that did not decide 1 ns after SAE voided the
whole search (Design Review of the Gulrow Plan, DR-16). Near the crossing the
latch resolves slowly by nature, so that rule failed good cells at ss and in
3.3% of the 1000 Monte Carlo searches of attempt 3 (section 4). Both remedies
of Gulrow Architecture, section 3.4 are used, for the reasons below.

- The retry alone, with the decision kept at 1 ns, still failed the falling
  supply step at ss on the extracted cell. There the bisection trial left
  Q at 0.07 V and Q_N at 0.75 V of 0.98 V, and the retry one step above left
  0.13 V and 0.56 V, so the undecided band at 1 ns is wider than one final
  step at 0.98 V and 125 C.
- Reading at 2 ns alone makes the window exponentially narrower (its time
  constant is 150 ps at ss, section 4), but leaves a small chance that a
  trial still lands in it. The retry turns that chance into a figure within
  one grid step instead of a failed search.

A trial now lasts 2.7 ns, within the 3 ns bound of Gulrow Architecture,
section 4. The retry costs two transients where it happens. A cell that
decides only for large splits still fails: its ends decide, but its first
bisection trial and both retries do not, so the bench prints 999
(tests/test_offset_bench.py::test_weak_cell_prints_999, a stand-in that
decides only beyond 50 mV either way). A crossing put on the first bisection
trial by a trim of the split, inside the window of a 1 ns decision, is found
within one grid step of a second search decided 5 ns after SAE with 20
halvings, both with the 1 ns decision (which takes the retry) and with the
2 ns decision (tests/test_offset_bench.py::test_crossing_inside_the_window_is_found,
nominal schematic at tt). The bench prints trials and retries beside each
offset.

The bracket, the flags and the trial count are control variables, which
outlive each analysis. benches/supply_step.sp runs the same search three
times in one run, without a step and with a 100 mV step of 100 ps edge
centred on SAE 50%, rising and then falling, and prints shift_mv for each
direction with the three offsets beside it. A shift is 999 when either of its
searches failed.

The read mux of the bench is drawn after the cell and carries mm_ok=0 unless
the parameter mux_mm is set to 1. Because the kit draws mismatch in instance
order, the cell keeps its sample when the mux's own mismatch is switched on
(tests/test_offset_bench.py::test_mux_mismatch_keeps_the_cell_sample).

2. Offset after extraction
==========================

The offset row is judged on 40 mismatch samples of the extracted cell at tt.
The table below gives the figures of the cell that main carries, on the
balanced routes of layout 7 (doc/sense_amp_attempts.rst, section 10), from
a whole run of ``signoff run signoff/sense_amp.toml`` and from ``make mc
RUNS=1000 SEED=0``, both on the sources of commit 6125608 in clones of the
project. ``make mc`` draws its seeds through the project's own runner and
summary (gulrow/mc.py). The figures of the routes of layout 3 (commit
2c8d706) and of the sizes of attempt 5 are given below them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Mean (mV)
     - Sigma (mV)
     - abs(mean) + 3 sigma (mV)
   * - ``signoff run signoff/sense_amp.toml``, 40 samples at tt, layout 7
     - +2.84
     - 10.76
     - 35.14
   * - ``make mc RUNS=1000 SEED=0``, layout 7
     - -0.168
     - 11.638
     - 35.082
   * - ``signoff run signoff/sense_amp.toml``, 40 samples at tt, commit
       2c8d706 (layout 3)
     - +4.24
     - 10.80
     - 36.65
   * - ``make mc RUNS=1000 SEED=0``, commit 2c8d706 (layout 3)
     - +1.222
     - 11.660
     - 36.203
   * - ``make mc RUNS=1000 SEED=0``, sizes of attempt 5
     - -7.955
     - 11.645
     - 42.891

The row is met against its limit of 50 mV, and neither 1000-sample run holds
a failed search. These figures are those of the cell alone. They leave out
the mismatch of the read mux and the coupling of the half-selected cell of
the other column on the shared word line, and both add to the offset on the
column pair. On layout 7 the design target of Gulrow Architecture, section
3.2 is met: 35.08 mV against 36 mV, with a mean of -0.17 mV against at most
3 mV, so DR-9 is closed and gulrow:r1:mc_target is no longer in
signoff/pending. On layout 3 the figure missed the target by 0.20 mV. The
mean comes from the unequal coupling of BL and BLB to the nets that swing
when the latch fires (doc/sense_amp_layout.rst, section 5), because the
schematic alone has a nominal offset under 0.5 mV
(tests/test_offset_bench.py::test_nominal_offset_is_small). On layout 3 the
offset bench at tt without mismatch (``make mc NOMINAL=1``) gave +1.820 mV
on the extraction, and the 1000-run mean lay 0.60 mV below it. Layout 7
balances the couplings and sets the nominal offset to +0.453 mV, and its
1000-run mean lies 0.62 mV below that, as expected with the same seeds. The
sigma is the same within 0.03 mV. The 40-sample means (+2.84 and +4.24 mV)
are draws of 40 from the same spread, whose mean has a standard error of
about 1.8 mV. ``make coupling`` holds the balance in CI, since the 1000-run
Monte Carlo is too long for it.

``make mc`` also prints the spread of the threshold shift of MN1 against MN2
(delvto of the kit's inner device), drawn in the same samples. It is
10.80 mV over the 1000 samples, so the offset sigma is 1.08 times the
threshold spread of the latch NMOS pair, against 1.22 in the budget of
Gulrow Architecture, section 3.2 (12.9 against 10.6 mV). The decision is
taken while both nodes are still near VDD and the tail has only just turned
on, so the NMOS pair works at a small overdrive, where its current-factor
mismatch counts little, and the latch PMOS devices are still off.

A search costs 13 to 15 transients of 2.7 ns. ``make mc RUNS=1000 SEED=0``
took 77 minutes with 4 workers on commit 2c8d706 and 39 minutes with 6
workers on layout 7, each on a machine shared with other runs.

3. Supply step
==============

The table below gives the shifts of the same run of
``signoff run signoff/sense_amp.toml`` on the extracted cell, with the
nominal sample at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - shift_mv, rising step
     - shift_mv, falling step
   * - tt
     - -0.391
     - 0.391
   * - ss
     - -0.391
     - 0.488
   * - ff
     - -0.195
     - 0.391
   * - sf
     - -0.391
     - 0.391
   * - fs
     - -0.391
     - 0.391

At every corner the step moves the offset by one to three steps of the
search grid (0.195 mV, or half of it where a retry took the crossing),
against a limit of 10 mV, so the row is met. At ss the offsets are -6.97 mV
without a step, -7.36 mV with the rising step and -6.48 mV with the falling
step, which is the search that printed 999 under the old rule.

4. Metastable window
====================

benches/regenerate.sp measures how long the cell takes to reach a counted
decision for a split close to its crossing. For splits of 100 uV and 10 uV
it takes the later of Q rising through 0.8 VDD and Q_N falling back through
0.2 VDD, derives the time constant from the two times, and extrapolates to
the split (window_uv) at which the decision would just count 1 ns after SAE.
A trial closer to the crossing than the window does not count.
tests/test_regenerate_bench.py holds the extrapolation to the printed times
and holds the window at ss against single decisions at a third of it and at
three times it, in both signs.

The table below gives the window of the schematic with the sizes of attempt 3
(doc/sense_amp_attempts.rst). It comes from benches/regenerate.sp with its
default splits, run once at each corner through gulrow.sizing.common.run_all
from a one-off script that the project does not keep, so no project command
reproduces this table for those sizes. ``make sizing`` runs the same bench at
ss for every size it sweeps (doc/sizing.rst). The mirror-symmetric schematic
crosses at 0 mV, so the splits are taken from there.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 100 uV settles (ps)
     - 10 uV settles (ps)
     - Time constant (ps)
     - Window (uV)
   * - tt
     - 619
     - 817
     - 86
     - 1.2
   * - ss
     - 1058
     - 1404
     - 150
     - 147
   * - ff
     - 405
     - 526
     - 53
     - 0.001

The last part of the settling is the losing output, which the common-mode
fall of both nodes lifts and the narrow output NMOS (0.15 um) pulls back
below 0.2 VDD. The eleven bisection trials lie in intervals of 400 mV down
to 0.39 mV, so a search meets the window with a chance of about 10 times the
window in mV. At tt this is about 1.2% a search, so a set of 40 samples holds
a failed search about one time in three. The 40 seeds of sign-off hold none
on the extracted cell, but one of the same 40 seeds failed on the schematic
(``make mc RUNS=40 SEED=0 SCHEMATIC=1``, seed 33, last trial with Q at
0.28 V) and one failed with a 100 ps SAE edge (section 5). At ss the window
is larger than the last bisection steps, so every search fails there.

On the cell with those sizes, ``make mc RUNS=1000 SEED=0`` found 33 of 1000
searches at 999 (3.3%). The window is therefore a design figure of the cell,
and the sizing flow (doc/sizing.rst) reports it beside delay and energy for
every device it sweeps. The chosen sizes bring the window on the schematic
to 0.005 uV at tt and 10.9 uV at ss, and 1000 samples of the extracted cell
hold no failed search. At ss the window still exceeded what the last
trials of a search avoid, so the falling-step search failed there. This
section describes the search as it was before the repair of section 1. Since
then a trial inside the window is retried instead of voiding the search, so
the window no longer constrains the sizes, and attempt 5 moved the cell back
towards the lowest energy (doc/sense_amp_attempts.rst, section 7).

5. Runs for the review findings
===============================

The runs below show the state of the findings of doc/design_review.rst that
concern these benches. Each names its command, and the figures are for the
extracted cell unless the command says otherwise. The DR-2 runs and the mux
run were repeated on commit 2c8d706, the cell that main carries.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding
     - Command
     - Result
   * - DR-2 (offset)
     - ``signoff sim signoff/sense_amp.toml offset --corner C --at e_sae=E``
       for C in tt, ff and ss and E in 20p, 50p and 100p (40 samples each),
       commit 2c8d706
     - The 3-sigma bounds are -28.13 and 36.61 mV (20 ps), -28.17 and
       36.65 mV (50 ps) and -28.21 and 36.65 mV (100 ps) at tt; -28.52 and
       36.61 mV, -28.53 and 36.60 mV, and -28.56 and 36.60 mV at ff; and
       -28.42 and 37.06 mV with every edge at ss. No bound moves by more
       than 0.08 mV between the edges and no search prints 999.
   * - DR-2 (mux)
     - ``signoff sim signoff/sense_amp.toml offset --corner tt --at mux_mm=1``,
       commit 2c8d706
     - Sigma 10.99 mV against 10.80 mV on the same cell samples, within
       the sampling scatter of a 40-sample sigma (about 11%). See the table
       below.
   * - DR-6, DR-12
     - ``signoff run signoff/sense_amp.toml`` (fault decision_swapped and
       the ss supply-step run), on the sizes of attempt 5 in a copy of the
       project
     - The clean supply-step row is met at every corner, and with Q and Q_N
       exchanged both shifts print 999 at all five corners, so signoff counts
       the fault as caught.
   * - DR-9
     - ``make mc RUNS=1000 SEED=0`` on the sources of commit 6125608
       (layout 7)
     - 35.08 mV (mean -0.17 mV, sigma 11.64 mV), within the design target
       of 36 mV with at most 3 mV of mean, so DR-9 is closed (section 2).
       On commit 2c8d706 (layout 3) it was 36.20 mV.
   * - DR-11
     - tests/test_offset_bench.py::test_sample_is_kept_across_trials
     - For one sample the decision at nine splits 1 mV apart around its
       offset changes exactly once, and the drawn threshold of MN1 is equal
       before the first and after the last trial.
   * - DR-13
     - tests/test_offset_bench.py::test_sae_held_low_prints_999
     - With SAE held low no trial counts and the bench prints 999.
   * - DR-16
     - tests/test_offset_bench.py::test_weak_cell_prints_999 and
       test_crossing_inside_the_window_is_found, and ``make mc RUNS=1000
       SEED=0``
     - The weak cell prints 999, the crossing put inside the window of a
       1 ns decision is found within one grid step, and ``make mc RUNS=1000
       SEED=0`` on commit 2c8d706 has no search at 999

The run with the read mux's mismatch switched on draws the same cell samples
(section 1), so the two rows below differ only by the mux.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run at tt, 40 samples, commit 2c8d706
     - 3-sigma bounds (mV)
     - Sigma (mV)
   * - mux with mm_ok 0
     - -28.17 to 36.65
     - 10.80
   * - mux with mm_ok 1
     - -28.88 to 37.04
     - 10.99

The mux's own mismatch adds about 2 mV in quadrature (10.99 squared less
10.80 squared), through the unequal charge that the two mux devices release
onto BL and BLB as they turn off. This belongs to the Release 2 column mux,
whose devices will carry mm_ok=1 in the array.

6. Faults
=========

latch_nmos_skew draws MN1 0.4 um long against 0.18 um for MN2, taking the
extra length from the centre tail diffusion so that every other device keeps
its place. On the sizes of attempt 5 the 40 samples gave a lower 3-sigma
bound of -55.33 mV, so spec:offset fails. tail_shrunk narrows the tail from
0.84 to 0.6 um and fails spec:delay. decision_swapped is described under
DR-6 and DR-12 above. All three were caught in the run of section 2.

7. CI time
==========

``.ci/run`` was run on a clean clone of main at 4dfbb26, with an empty HOME,
a copy of shared/ beside it and CI=true, restricted to two cores by
``taskset -c 0,1``, while no other run of this work was active. It passed,
the bitcell sign-off run ended with SIGNOFF PASS and the sense amplifier and
array8x8 runs with SIGNOFF OPEN (every failure pending, the sense
amplifier's being the energy row), and it took 1582 s (26 minutes) in all.
The table below gives the stages as it printed them. Commit 60546f5, which
differs from it by one test, took 1096 s on all eight cores.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Stage
     - Time (s)
   * - tools
     - 0
   * - Debian packages
     - 3
   * - Python packages
     - 27
   * - tests (664 passed, 4 listed misses)
     - 322
   * - build
     - 2
   * - ``make coupling``
     - 13
   * - ``signoff run signoff/sense_amp.toml``
     - 1164
   * - ``signoff run signoff/bitcell.toml``
     - 36
   * - ``signoff run signoff/array8x8.toml``
     - 15

Within the sense amplifier's run the spec group took 457 s and the faults
706 s. The spec group holds about 750 transients (40 offset searches of 13
to 15 trials, three supply-step searches at each of five corners, and five
sense cycles), so a transient costs a little over one core second on the
extracted cells with the 2.7 ns trials of section 1. The run at 2cd9825,
before the sense bench read the cell through the column mux, took 1202 s on
two cores, with 396 s for the spec group and 529 s for the faults. The
60-minute limit on two cores holds with about 33 minutes to spare.
