=======================
Design Review Findings
=======================

1. Findings
===========

The Release 1 plan of Gulrow Architecture was read against the requirements
and the locked limits before any design work, as recorded in the Design Review
of the Gulrow Plan, section 1. DR-10 and DR-11 came from schematic runs of the
plan's circuit, DR-12 to DR-15 from a second reading of the changed bench
definitions, and DR-16 and DR-17 from the first extracted cell. A finding is
closed only when the test or run named beside it has been run and shows the
fix. The pytest cases run in CI, and the bench runs are recorded with their
commands and figures in the bench reports.

The findings are listed below with the test or run that shows each one fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 48 12

   * - Finding
     - Failing case
     - Test or run that closes it
     - State
   * - DR-1
     - With two non-inverting output stages the delay bench waited for an
       edge of Q that never came, so delay had no valid figure.
     - The sense bench on the schematic at tt and ss prints two delays per
       corner with no failed measure, and tail_shrunk then fails spec:delay.
     - closed by the sense bench runs of doc/sense_amp_bench.rst,
       section 3, and the fault tail_shrunk
   * - DR-2
     - The read mux was still on while the tail turned on, so the mismatch of
       the mux pair entered the offset.
     - Sense and offset at tt, ss and ff with SAE edges of 20, 50 and 100 ps
       move the offset by less than 1 mV, the mux current is under 1 uA before
       the tail current reaches 1 uA, and the Monte Carlo with the mux at
       mm_ok 0 and 1 agrees within sampling noise.
     - closed; the runs were repeated on the final sizes (commit 2c8d706).
       The delay part is recorded in doc/sense_amp_bench.rst, section 3
       (the delay moves by at most 4.0 ps and the mux current at the SAE
       edge is at most 614 nA), and the offset part in
       doc/sense_amp_offset.rst, section 5 (the 3-sigma bounds of the 40
       samples move by at most 0.08 mV between 20, 50 and 100 ps edges at
       tt, ss and ff, and the mux at mm_ok 1 gives a sigma of 11.0 against
       10.8 mV)
   * - DR-3
     - The energy bench let an uncounted bitline source restore the node that
       fell, and a source that held its split would fail a good cell.
     - At ff, bitline_fj is under 1 fJ, energy with 1 ns and 2 ns of
       precharge agrees within 1 fJ, the load term agrees with
       20 fF x 1.32 V squared = 34.8 fJ, and a bench self-check with a known
       capacitor in place of the cell returns its C V squared.
     - closed by the DR-3 runs of doc/sense_amp_bench.rst, section 3
   * - DR-4
     - Two buffer stages and an in-cell SAE inverter put the energy at ff over
       the 80 fJ limit.
     - The sizing-flow energy sweep at ff prints the budget table of Gulrow
       Architecture, section 3.2, beside the simulated figure.
     - closed by the energy budget of ``make sizing``
       (doc/sizing.rst, section 6): 80.9 fJ by hand against 79.04 fJ on the
       schematic, load 34.82 fJ against 34.9 fJ
   * - DR-5
     - The 0.48 um grid broke Cnt.f, the rows held more gates than fit, and a
       ring shared across the cell boundary left the 6.72 um frame.
     - tests/test_sense_amp_layout.py::test_extent (all layers 6.720 um wide
       and at most 5.95 um tall) and the kit DRC run of
       ``signoff run signoff/sense_amp.toml`` (no Cnt.f or NW errors), with
       signoff's area and pitch rows.
     - closed by test_extent and the drc, area and pitch items of
       ``signoff run signoff/sense_amp.toml``, which report no violation,
       39.984 um2 and 6.72 um
   * - DR-6
     - A supply-step search that failed at both ends gave a shift of 0 mV,
       which read as met.
     - The planted fault decision_swapped fails spec:supply_step at every
       corner, and the bench is run once at ss with the falling step.
     - closed by the fault decision_swapped, which prints 999 at all five
       corners and is counted as caught by ``signoff run
       signoff/sense_amp.toml`` now that the clean row is met, and by the ss
       falling step of every CI run (doc/sense_amp_offset.rst, sections 3
       and 5)
   * - DR-7
     - The planned CI run took 79 to 110 minutes on 2 cores.
     - ``.ci/run`` timed once under ``taskset -c 0,1``, with the time of each
       stage that it prints recorded in the datasheet.
     - closed by the run of ``.ci/run`` under ``taskset -c 0,1`` recorded
       in doc/sense_amp_offset.rst, section 7: 1523 s in all, within the
       60 minutes
   * - DR-8
     - The own LU.b and SNM checks were each compared against a method with
       the same blind spot.
     - pytest cases for the SNM, including curves fed in the other order,
       which must swap the lobes, and the noise-source simulation at one
       point.
     - closed by tests/test_snm.py and the noise-loop run of
       ``make sizing`` (doc/sizing.rst, section 2): flip at 452.24 mV
       against an SNM of 452.41 mV
   * - DR-9
     - The offset budget left out width and length mismatch and the scatter
       of a 40-sample sigma.
     - ``make mc RUNS=1000`` on the extracted cell stays within 36 mV.
     - closed; ``make mc RUNS=1000 SEED=0`` on the sources of commit
       6125608 (layout 7) gives 35.08 mV (mean -0.17 mV, sigma 11.64 mV)
       with no failed search (doc/sense_amp_offset.rst, section 2); on
       commit 2c8d706 it was 36.20 mV
   * - DR-10
     - Energy counted the whole dissipation of the bench inverters that drive
       the control pins.
     - A self-check deck with a known capacitor on a control pin returns its
       C V squared, and moving the mux reconnection before PRE_N falls raises
       bitline_fj above 1 fJ.
     - closed by tests/test_sense_bench.py and the DR-10 run of
       doc/sense_amp_bench.rst, section 3
   * - DR-11
     - An offset search that drew new mismatch at every trial still returned
       a plausible sigma.
     - For one mismatch sample, the decision at nine splits around its offset
       changes exactly once, and the drawn threshold of one latch NMOS is
       equal at the first and the last trial.
     - closed by
       tests/test_offset_bench.py::test_sample_is_kept_across_trials
   * - DR-12
     - With Q and Q_N exchanged the search still bracketed and found the true
       crossing.
     - decision_swapped fails spec:supply_step at every corner, with 999
       printed.
     - closed by tests/test_offset_bench.py::test_swapped_decision_prints_999
       and the fault decision_swapped, which prints 999 at all five corners
       and is counted as caught by ``signoff run signoff/sense_amp.toml``
   * - DR-13
     - A trial whose latch never fired, or whose nodes both fell, was still
       counted.
     - An offset run with SAE held low prints 999.
     - closed by tests/test_offset_bench.py::test_sae_held_low_prints_999
   * - DR-14
     - Delay was timed even when the output that must stay low also crossed
       0.5 VDD.
     - A sense run with the skewed stage at ss prints glitch_v below 0.5 VDD,
       and a copy with the winning node's PMOS removed prints 999.
     - closed by test_glitch_stays_low_at_ss and
       test_both_outputs_high_read_as_failed; the copy without the winning
       PMOS is a listed miss (doc/sense_amp_bench.rst, section 4)
   * - DR-15
     - Charge carried into the cell by the read mux after it turned on again
       was not counted, and summed pin currents let SAE cancel SAE_N.
     - The self-check deck returns 2 C VDD squared for a capacitor between
       PRE_N and SAE, and 2 C VDD squared for equal capacitors from SAE and
       from SAE_N to VSS.
     - closed by tests/test_sense_bench.py and the DR-15 run of
       doc/sense_amp_bench.rst, section 3
   * - DR-16
     - A trial inside the latch's metastable window voided a good cell's
       search, so the supply-step row failed at ss and 3.3% of 1000 Monte
       Carlo searches printed 999.
     - A weak-cell case prints 999, a case inside the old window returns its
       crossing within one step of a second method, and
       ``make mc RUNS=1000`` prints no 999.
     - closed by tests/test_offset_bench.py::test_weak_cell_prints_999 and
       test_crossing_inside_the_window_is_found, and by ``make mc RUNS=1000
       SEED=0`` on the sizes of attempt 5 and again on commit 2c8d706,
       neither of which has a search at 999
   * - DR-17
     - The energy budget had no wiring term, and the first extracted cell
       held 11.2 fF of wiring, which cost 20 fJ at ff.
     - Recorded layout attempts with wiring_fF and energy at ff after
       extraction.
     - closed by layout attempts 1 to 3 and attempt 6 of
       doc/sense_amp_attempts.rst, sections 8 and 9: 10.51 fF of wiring
       and 79.69 fJ at ff (10.70 fF and 79.85 fJ on the balanced routes of
       layout 7, section 10, with the stand-in read mux); the 6 fF wiring
       budget is not reached, because poly and Metal1 inside the devices'
       own surroundings hold 7.6 fF
   * - Column mux
     - On the shipped column mux the energy per sense at ff is 81.80 fJ.
     - The sense bench runs on the extracted column_mux in CI.
     - open; best of three attempts 80.71 fJ, not drawn
       (doc/sense_amp_attempts.rst, section 11)

2. Second reading of the plan
=============================

A second reading of the plan, against the floorplan and the Release 2 column
periphery, found two more cases. In the first, the PMOS row holds 8 devices
(MPP1, MPE, MPP2, MPH, MP1, MP2 and the two output PMOS) whose diffusion graph
has six nodes of odd degree (VDD, BL, BLB, the latch PMOS source, Q and Q_N).
At least three diffusion strips are therefore needed in any device order, and
with two diffusion breaks the strip formula of Gulrow Architecture, section
3.2, gives about 5.4 um against the 5.2 um left inside the guard ring. In the
second, the column control has no signal that turns the read mux off for a
write, so a write driver that pulls a bitline low would fight the cell's
precharge trio through the mux while PRE_N is low.

The two cases are listed below with their fix and state.

.. list-table::
   :header-rows: 1
   :widths: 8 40 40 12

   * - Case
     - Failing case
     - Fix
     - State
   * - 1
     - The PMOS row does not fit the cell width in any one-strip device
       order.
     - The access device is split into two fingers and the trio moved to a
       strip of its own, so the PMOS row is two mirrored halves with one break
       (doc/sense_amp_layout.rst, section 2).
     - closed by the drc, lvs, area and pitch items of
       ``signoff run signoff/sense_amp.toml``
   * - 2
     - A write driver would fight the cell's precharge through the read
       mux.
     - The column mux contract must hold both read muxes fully off from before
       a write driver turns on until the bitlines are back at VDD. The
       column bench drives that order and prints the guard at both ends of
       the window, and a copy of the bench with SEL_N low during the write
       shows the fight.
     - closed by ``make column`` (doc/column.rst, section 5): the read-mux
       devices carry no fight current in the bench, and the broken-order
       copy in tests/cases/ exceeds the 1 uA row, both run by
       tests/test_column.py

3. Release 2 findings
=====================

Section 7 of Gulrow Architecture was read by one reviewer against the
requirements, the whole plan and the locked Release 2 rows, as recorded in
the Design Review of the Gulrow Plan, section 3. The findings are listed
below with the test or run that closes each one. Only those that concern
the bitcell can be closed before the column periphery and the array are
built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 48 12

   * - Finding
     - Failing case
     - Test or run that closes it
     - State
   * - DR-18
     - A narrower pull-down could not fail read_snm at any legal width, so
       the bitcell fault could never be caught.
     - The fault access_widened (access devices at 0.9 um) is caught by
       ``signoff run signoff/bitcell.toml``.
     - closed by the fault run of doc/bitcell.rst, section 8.3 (129 mV at tt
       and ff against the 150 mV limit)
   * - DR-19
     - A removed precharge device could not make the pattern test misread,
       because the read mux held the bitlines through the sense amplifier's
       trio and every read followed a write of the same value.
     - precharge_removed fails spec:errors in ``signoff run
       signoff/array8x8.toml``.
     - open; on the schematic column pair precharge_removed does not
       misread at a precharge phase sized to the healthy need, so its patch
       is not committed (doc/column.rst, section 6)
   * - DR-20
     - The array's CI budget was four to five times too small.
     - ``.ci/run`` timed under ``taskset -c 0,1`` within 60 minutes with
       the array benches at every corner on the four corner words.
     - open; the array is not built yet
   * - DR-21
     - Access time was timed from the wrong edge.
     - A bench case whose read returns no rising output prints 999.
     - open; the array bench is not built yet
   * - DR-22
     - Random supply noise in series with the supply stopped ngspice.
     - The aggressor bench runs at every corner in ``signoff run`` with no
       ngspice error.
     - open; the aggressor bench is not built yet
