Design review
=============

The findings of the design review of the architecture and of the second review of the plan, with
the fix that the design carries and the test or run that covers each. A row whose part is not built
yet says so, and its part stands on ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A doubled sigma cannot fail the sigma check, because the fault sat in the estimator that the
       check shared.
     - serious
     - The factor is planted after estimation, and the check has its own plain estimator and an F
       bound at the largest-sigma corner.
     - ``invarro check-sigma`` in CI with its own estimator (``characterise::fresh`` unit test
       against the early-late check's routine) and an F interval at each point; the
       ``sigma_times_two`` fault of ``signoff/sample.toml``, which the check fails with every
       inv_1 class missing at its corner point (``doc/monte_carlo.md``). On dfrtp_4 the doubled
       table misses in 5 of 12 classes, 3 at the corner, and passes in 7 whose intervals reach
       2.4 to 3.8 at 50 table and 50 fresh samples (``invarro:miss:sigma-check-flop-resolution``).
   * - 2
     - An early and late swap is smaller than any Monte Carlo bound at affordable sample counts.
     - serious
     - Early and late are recomputed from the cached samples and compared to the written
       precision, and OpenSTA must use early on a min path and late on a max path.
     - ``invarro check-early-late`` in CI (20 classes at the middle grid point of each sample
       cell: its own sort-and-sum routine against the written tables to ten digits, and
       ``sta/readback.tcl`` with late on the max path and early on the min path); the
       ``swap_early_late`` fault of ``signoff/sample.toml``, whose build rewrites the library from
       the cache and which the check fails; ``characterise::tables`` unit test
       ``skewed_samples_reach_the_written_early_and_late_tables`` (a set skewed late by 8 to 1 in
       variance through the builder and the writer); ``tests/pocv_sta.rs``.
   * - 3
     - CI exceeds 60 minutes on two cores.
     - serious
     - The CI library holds inv_1 and dfrtp_4. The planner counts transients, refinement
       included, and stops before it simulates past the budget of the cell list. The model
       section is loaded from its own files, which parses in 0.4 s instead of 6.4 s.
     - ``tests/characterise.rs`` (``budget_and_leaving_out``: a list exactly at its budget runs,
       one transient short stops and writes no library or report); the two-core CI run in ``doc/budget.md``.
   * - 4
     - The kit's ``mc`` section loads no sequential cell, because special_nfet_01v8 is defined only
       through ``corners/tt.spice``.
     - serious
     - The kit report states it, and a global deck of a sequential cell adds those files after
       ``mc``.
     - ``doc/kit_variation.md`` (``invarro kit-report``): under ``mc`` the dfrtp_4 deck stops at
       parse on the unknown subcircuit special_nfet_01v8, and loads with the two special_nfet_01v8
       files of ``corners/tt.spice`` added after ``mc``; inv_1 loads under every section.
       ``kit::report`` unit test ``special_nfet_01v8_only_through_corners``.
   * - 5
     - The ring bench calls pure mismatch correlated, because an unweighted fit turns noise in the
       intercept into a finite ``k``.
     - serious
     - Weighted residuals and a null bootstrap at ``n s0^2``.
     - Not built yet (``invarro:ring-bench``, ``invarro:zero-interval``).
   * - 6
     - One pass rule for every constraint fails on latches and removal.
     - serious
     - A pass rule for each check type: a capture within 10 percent push-out for flip-flop
       setup, hold, recovery and pulse width, a quiet output at every solver step for removal,
       and a D to Q delay from the D edge for latch setup.
     - ``src/measure/constraint.rs`` unit tests (a latch waveform whose Q switches before the
       closing edge passes the latch rule and gives no capture from the closing edge; a removal
       trial with no output edge is quiet and captures nothing); signoff's arcs check in CI
       simulates every dfrtp_4 constraint at one grid point at its value and 30 percent short;
       ``tests/second_computations.rs`` reruns a setup and a hold through ``ngspice -b``. The
       latch rule meets dlxtn_2 only when that cell is built
       (``invarro:cell:sky130_fd_sc_hd__dlxtn_2``).
   * - 7
     - A cell left out after a miss either breaks the lock or escapes judgement.
     - serious
     - The signoff cell list is fixed and no run edits it. A cell whose figure misses is left out
       of the written library, named in its header comments and the run report, and the run
       exits 3.
     - ``tests/characterise.rs`` (``budget_and_leaving_out``: a garbled transition in one cached
       result leaves inv_2 out, keeps inv_1, exits 3, and leaves ``signoff/sample.toml`` as it
       was).
   * - 8
     - The noise-floor gate measures physics rather than the solver.
     - serious
     - The floor is taken from a change with no physical effect, a rerun of the zero-mismatch
       sample deck at half its largest step, together with that deck's offset from the nominal
       deck (``variation::floor``).
     - ``tests/solver_floor.rs``: at inv_1 (0.01 ns, 0.18 pF) and (1.5 ns, 0.0005 pF) the floor
       passes at the sample deck's settings (largest ratio 0.069 against 200 samples) and fails
       at reltol 1 (0.68). It does not fail with reltol loosened a hundredfold to 1e-2 (0.091),
       which stands as ``invarro:miss:floor-reltol-hundredfold``. Unit tests in
       ``variation::floor`` for the limit, the worst entry and garbled input.
   * - 9
     - Path sigma is held to a bound far wider than 10 percent.
     - serious
     - 10 percent, or a derived bound of at most 20 percent printed as the reason.
     - Not built yet (``invarro:path-sigma``).
   * - 10
     - Worker memory grows with every sample.
     - serious
     - Decks save only measured nodes, plots are destroyed after each point and the circuit is
       removed after each job. ngspice 45 also adds the folder of every included file to
       ``sourcepath`` on each load and keeps it after ``remcirc``, so loads grow slower and the
       session larger. ``doc/probes/repeated_loads.sh`` on the command-line simulator took 4.8 s
       for 10 loads, 21.1 s for 30 and 72.4 s for 60 (run of 2026-12-19). The session therefore
       writes included files into the deck text itself before it hands the deck to ngspice.
     - ``tests/ngspice_memory.rs``: 200 dfrtp_4 samples under ``tt_mm`` in one session, each
       through ``setseed`` and ``mc_source`` and removed after its point, keep the resident size
       within 10 percent of that after the tenth (58.8 MB after both, in the run that landed the
       test). A worker now keeps one template circuit for each deck and parses every sample
       from it with ``mc_source`` (``doc/monte_carlo.md``).
   * - 11
     - The kit's ``mc`` section draws its process parameters afresh for every instance, so
       global variation with mismatch shows no ``n^2`` term in the ring and the third planted
       fault would pass.
     - serious
     - Our sampler draws each process parameter once a sample from the sigma on the kit's own
       line and writes it into copies of the section's files (``kit::global``), and the kit
       report states what ``mc`` does under ngspice.
     - ``doc/kit_variation.md``: two identical nfet_01v8 over 100 samples correlate at 0.128
       under ``mc``, 0.124 under ``tt_mm``, 1.000 under the die-level draw and 0.003 with
       mismatch added to it; a ``.param sw_polycd`` after the section changes nothing and
       ``alterparam`` reports the parameter as not found. ``tests/die_draw.rs`` (correlation
       1.000 over 20 samples), ``tests/kit_facts.rs`` (``mc`` against the die-level draw at 12
       samples), ``kit::global`` unit tests (written values carry the kit's sigma over 2000
       seeds, a parameter missing from the section fails). The ring run under the fault is not
       built yet (``invarro:ring-bench``, ``invarro:fault:global-with-mismatch``).

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - Early and late were centred on the nominal deck's value, whose solver settings differ
       from the sample deck's, so the written skew would mostly be solver offset.
     - serious
     - Each sample deck is centred on its own zero-mismatch parse, and the offset of that centre
       from the nominal deck counts in the solver floor.
     - ``tests/montecarlo.rs`` (the zero-mismatch deck gives one value for every seed);
       ``tests/solver_floor.rs`` (a sample deck at twice the nominal step moves its centre and
       fails the floor at 0.155 of sigma; at equal settings the offset is zero);
       ``characterise::sigma`` unit tests (early and late of two skewed sets about their centre
       against values worked out from their deviations, and a centre offset of 0.0999 of the smaller side passing and 0.1001 leaving the
       cell's sigma out where the other side is twice as wide). The report prints each point's
       centre less its nominal value.
   * - 15
     - The hand calculation of the threshold spread, ``sw_mm_vth0 / sqrt(W L)``, leaves out the
       geometry factor by which nfet_01v8 multiplies its whole ``swx_vth``, mismatch draw
       included. The factor is 3.0 at inv_1's nfet (W 0.65, L 0.15), so a correct kit would fail
       the check and a sensitivity sigma built on it would come out near a third of the table.
       pfet_01v8_hvt adds its draw outside its factor.
     - serious
     - The second computation evaluates each device's own ``delvto`` expression, with the
       ``.param`` lines of its subcircuit, at draws of plus and minus one at its W and L
       (``variation::draws``).
     - ``variation::draws`` unit tests on the kit's ``tt_mm`` section: nfet_01v8 at W 0.65, L 0.15
       gives 32.19 mV per unit draw, 2.9953 times ``sw_mm_vth0 / sqrt(W L)`` (10.75 mV);
       pfet_01v8_hvt at W 1, L 0.15 gives 14.20 mV, equal to ``sw_mm_vth0 / sqrt(W L)``.
       ``tests/kit_facts.rs`` and ``doc/kit_variation.md``: the ``delvto`` spread of 300 instances
       under ``tt_mm`` is 32.80 mV (95 percent 30.37 to 35.66) for the nfet and 13.46 mV (12.46
       to 14.63) for the pfet, and the test at 200 instances fails for twice or half the hand
       value and for the plain 10.75 mV. The gate voltage at a fixed current moves 0.913 V per
       volt of ``delvto`` in the pfet, so its spread misses (``invarro:miss:pfet-gate-voltage-spread``).
   * - 16
     - A semi-variance over ``N`` normal samples carries ``0.4 N`` freedoms, not the ``N / 2``
       of one side's count, so the intervals were too narrow and a clean build would miss
       somewhere in up to 17 percent of CI runs.
     - serious
     - The freedoms come from the shape of each side, ``Var(y) / E(y)^2`` of its squared
       deviations, measured from the fourth moment over the table's grid and over the fresh
       points, the larger of the two for both sides (see the cases below).
     - ``stats::ratio`` unit tests: the pooled shape of 2000 normal sets gives 0.397 N and
       0.393 N at 200 samples, 0.379 N and 0.382 N at 50, and 0.400 N and 0.397 N over one set
       of 200,000; 12 of 1000 synthetic clean runs of the sample's 60 comparisons miss (bound
       6.8 percent), with the grid's shared draws and samples that lean both ways.

Cases of the second review of the plan
--------------------------------------

The second review read the plan and found five cases. Each was checked by the shortest run that
would show it, or by calculation where its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - An edited model file at the same path leaves every cache key as it was, so old results
       come back.
     - serious
     - The key holds a digest of the contents of every file that the deck loads, nested
       includes followed, and the deck holds the cell's subcircuit text.
     - ``tests/characterise.rs`` (``edited_model_file_simulates_again``: a 10 mV change of
       ``sw_vth0`` of nfet_01v8 in a copy of the kit simulates every job again);
       ``kit::models`` unit test of the digest.
   * - 2
     - No setup or hold rule fits a trial whose correct output is quiet (clock gates,
       edfxtp_1 with DE low).
     - serious
     - A quiet-output rule over the whole active phase, and a full pulse for an enabled gate
       (``doc/checks_to_build.md``).
     - The quiet rule judges the removal of dfrtp_4 (``src/measure/constraint.rs`` unit tests,
       signoff's arcs check in CI), edfxtp_1's DE trials and the disabled trials of both clock
       gates, and an enabled gate passes on a full GCLK pulse (``tests/new_cell_constraints.rs``,
       and signoff's arcs check of the release run in ``doc/release.md``).
   * - 3
     - The sigma bound follows the largest sigma of a class, so small entries can be wrong by
       any factor.
     - serious
     - Each point is also judged as a ratio against its own fresh sigma
       (``doc/checks_to_build.md``).
     - ``stats::ratio`` unit test ``each_rule_turns_just_past_its_bound`` (a point just past
       either end of its interval fails and one just inside passes, and the absolute figure
       turns at the figure); ``invarro check-sigma`` in CI judges every point both ways.
   * - 4
     - Logic mapping cancels the inverter stages that the path check relies on.
     - serious
     - Stages instantiated as cells with ``keep``, and a count check of the mapped netlist.
     - Not built yet; ``invarro:miss:review2-path-stages``.
   * - 5
     - The ring fit cannot separate stage variance from correlation at these lengths and
       sample counts.
     - serious
     - ``s^2`` from the fit with ``k`` at infinity, and shorter rings and more samples until
       the null's spread is small enough, else undecided.
     - ``doc/probes/ring_null.py`` (intercept standard deviation 3.59 stages, 33 percent of null
       sets at or below -1 stage); the bench is not built yet,
       ``invarro:miss:review2-ring-separation``.

Cases found while building constraints and power
------------------------------------------------

Each case was found by a second computation or a signoff run of the constraint and power work, and
each is fixed in the product.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - An energy window that ends when the output is within 2 percent of its rail leaves out 2
       percent of the load's charge, which at inv_1's 0.18 pF is more than the cell's own
       energy. The written rise plus fall energy at 0.122 ns and 0.18 pF was 66 percent low.
     - serious
     - Energy windows span 2.5 settle windows, and the next edge waits for them.
     - ``tests/second_computations.rs`` (the same point now agrees within 0.35 percent of the
       cycle's supply integral less C V^2, and fails by 8374 percent with the load term put
       back).
   * - 2
     - Leakage taken from a transient is not the state's leakage. The trapezoidal rule rings the
       supply current by about 0.1 uA long after the last edge, and some dfrtp_4 nodes relax
       through leakage for microseconds (53 pA after 1 us against 13 pA at the operating point).
       One state came out at 37.7 nW against signoff's 24 pW.
     - serious
     - Each state ends in a DC operating point solved from a ``.nodeset`` of every node's final
       voltage, with gmin 1e-15 S.
     - Signoff's arcs check in CI (three leakage states within 1.35);
       ``tests/second_computations.rs`` (inv_1 with A high against its own ``.op``, within 1
       percent); ``doc/probes/leakage_settling.sh``.
   * - 3
     - ngspice's default gmin of 1e-12 S puts 1.8 pA across every junction, so inv_1 with A low
       reads 1.93 pA instead of 0.13 pA.
     - serious
     - Leakage decks run with gmin 1e-15 S.
     - ``doc/probes/leakage_settling.sh``; ``tests/second_computations.rs``.

Cases found while repairing the layout and the run folders
-----------------------------------------------------------

Each case was found while the modules were moved and the run folders repaired, by reading the
code or by the run named beside it, and each is fixed in the product.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Two characterise runs of one list in one project root extract into the same folders.
       ``signoff extract`` refuses the second (``another run is using build/test/inv_1/extract``),
       and a run that gets past it can read a netlist that the other is rewriting. With the code
       of f65e2ee, 3 of 6 runs failed in three rounds of two runs started together.
     - serious
     - Each run extracts once, into ``OUT/extract/RUN``, reads its netlists there, and moves them
       to ``OUT/extracted`` whole when every cell is read. The library and the report are
       written under another name and renamed into place.
     - ``tests/characterise.rs`` (``runs_of_one_list_started_together``: two runs started
       together write the library of a run alone, byte for byte);
       ``doc/probes/extraction_race.sh`` (0 of 6 runs fail at 37cbfda).
   * - 2
     - The kit report, the solver floor and each constraint trial deck of the second
       computations extracted into the cell list's ``OUT/extracted``, so a kit report beside a
       characterise run of the sample rewrote the netlists that it was reading.
     - serious
     - One preparation serves every deck of a run, and the studies prepare into a folder of
       their own (``build/kit_report``, ``build/benchmark``).
     - ``runs_of_one_list_started_together`` (three kit report preparations during the two runs
       write only their own folder); ``invarro kit-report`` rerun at 37cbfda gave the committed
       report's text below its header.
   * - 3
     - Every run started its workers in ``build/run/worker-N``, so two runs shared worker folders
       and each truncated the other's ``worker.log``.
     - minor
     - Each run's workers live in ``build/run/RUN``, removed when the run ends.
     - ``runs_of_one_list_started_together`` (no run folder of the test's process is left).
   * - 4
     - A configuration that includes the locked limits can no longer name the plain netlist,
       because the limits set ``parasitics = "c"`` and signoff refuses an included key set
       again (``library.parasitics is already set, to another value, by an included file``).
       The plain test configuration included them, so it now simulated the extracted netlist.
     - moderate
     - ``signoff/sample.toml`` takes ``parasitics`` from the locked limits alone, and the plain
       test configuration states the corner itself.
     - ``tests/characterise.rs`` (``plain_list_pairs_with_a_plain_configuration``: a plain list
       against ``signoff/sample.toml`` is refused); ``kit::extract`` unit test of a key that only
       the included file sets.
   * - 5
     - ``worker::run`` left the circuit of a failed job loaded. The worker process exits after a
       failed job, but the kit report, the solver floor and the tests keep their session, so
       the next job ran beside a stale circuit. A bad element line leaves one circuit, and a
       failed static measure two.
     - moderate
     - A failed job removes every circuit that ngspice still holds, the template of the samples
       among them, and fails if any remains.
     - ``tests/failed_jobs.rs`` (seven failing jobs in one session, each followed by no circuit,
       and the good nominal and seeded jobs then equal to a fresh session's, bit for bit).
   * - 6
     - A seeded job, then a nominal job, then a seeded job of the same deck ended ngspice inside
       ``mc_source`` (``No circuit loaded``): loading a deck takes the stored deck of the current
       circuit away, and ``mc_source`` of the template needs it. A worker given jobs in that
       order would have died.
     - serious
     - ``Session::load`` removes the template first when it is the only circuit, and the next
       sample parses it again.
     - ``tests/failed_jobs.rs`` (fails with the fix taken out).
   * - 7
     - The die-level draws left their model copies behind (about 40 MB from the 2000 seeds of
       one unit test), and a run of the unit tests left 13 ``invarro-*`` folders in the system's
       temporary folder.
     - minor
     - One scratch guard (``scratch::ScratchFolder``) removes its folder when dropped, also while
       a failing test unwinds. Die-level copies are now kept on purpose, one folder a seed named
       by the seed and a digest of the copies (24 KiB each) in the caller's build folder, so
       that a die-draw deck's text is the same in every run and its results come from the cache.
     - ``scratch::tests::a_test_run_leaves_no_folder_behind`` (ten scratch-making tests, one that
       fails on purpose, in a child with its own temporary folder, which stays empty);
       ``tests/kit_facts.rs`` (``die_samples_keep_one_folder_a_seed``); ``variation::global``
       unit tests (the same seed from two folders gives the same text, a garbled or older copy
       is rewritten, two threads drawing one seed end with whole copies).
   * - 8
     - serde_json without its ``float_roundtrip`` feature reads some numbers one unit in the last
       place off (0.9421327650386379 comes back as 0.942132765038638), so results from the
       workers and the cache can differ from ngspice's values in the last bit, and a worker reads
       its job's bisection brackets the same way. A bisection value can sit on a tie of the
       writer's ten digits, and with the feature on, one entry of dfrtp_4's removal table moved
       from 0.4016601562 to 0.4016601563 in the CI run of fef8717.
     - minor
     - The feature is on since the step refinement of the sigma samples, which changes the
       library anyway, with the cache schema raised to 4 so that no result read the old way is
       reused.
     - ``jobs::cache`` unit test (``cached_values_come_back_bit_for_bit``).
   * - 9
     - ``Session::new`` moves the whole process into a scratch folder while ngspice starts, and
       removes the folder after. A child test process started from another thread in that moment
       began in the removed folder, and its own ``Session::new`` failed on ``reading the working
       directory`` (once, in a full test run on four cores).
     - minor
     - ``run_tests_alone`` starts its child in the package's folder.
     - ``tests/ngspice_include.rs`` (six runs pass after the fix); the process-wide folder change
       stays, and any other test that starts a child without naming its folder can meet it.

Cases found while adding the remaining cells
--------------------------------------------

Each case was found while the six remaining cells were described and characterised, by a signoff
run of the release library or by the run or reading named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - nand2_1's B arc began with B already high, since the A arc before it had left B at its
       side level, so the measured rise of B had no edge to measure.
     - serious
     - A combinational arc brings its input low before it sets its side levels.
     - ``arcs::stimulus`` unit test ``the_second_nand_arc_starts_from_its_input_low``;
       ``tests/new_cell_timing.rs`` (every measure of the corner points has a value).
   * - 2
     - The clock pulse-width trials of the flip-flops with data paths stored 1 first, through
       D, alone. Signoff found sdfxtp_1 still failing a low pulse of 226 ps against our 215 ps
       while storing 0 through SCD, and edfxtp_1 failing both pulses while storing 0.
     - serious
     - Each data path is searched storing 1 first and 0 first, and the table takes the larger
       value.
     - ``arcs::constraint`` unit test ``every_cell_has_the_tables_of_the_kit`` (24 specs of
       sdfxtp_1, 16 of edfxtp_1); the release run of ``doc/release.md`` (signoff's arcs check,
       211 of 211 items).
   * - 3
     - sdfxtp_1's D took its input energy with CLK low, where the master latch follows D:
       35.48 fJ for a rise and fall at 10 ps, above the 22.88 fJ that signoff's own states of
       the pin reach, so the energy check failed.
     - minor
     - D takes its energy with CLK high, 9.9 fJ in an ``ngspice -b`` deck of the extracted
       netlist (35.3 fJ with CLK low in the same deck). The CLK-low figure is real, and the
       library holds one unconditional table for the pin.
     - The release run of ``doc/release.md`` (``energy/D`` passes).
   * - 4
     - A 10 ps edge on nand2_1's A couples into Y while B holds it high: Y reaches 1.996 V
       when A rises and dips to 1.612 V (10.4 percent of the swing) when A falls. The input
       power check, which borrowed the 10 percent band of the quiet trials, read that as a
       switching output and left the cell out.
     - serious
     - An output that switches crosses the library's output threshold, so the input power
       check fails an output that crosses it, and the coupled charge counts as the input's own
       energy. The quiet trials of the constraints keep their 10 percent band.
     - ``measure::constraint`` unit test ``a_held_output_never_crosses_the_output_threshold``;
       the release run of db4c9c5. The run that ``doc/release.md`` records now leaves nand2_1
       out on its sigma run, so it does not cover this case.
   * - 5
     - ``Prepared::trial_deck``, which builds the standalone trial decks of the second
       computations, picked the first constraint of a timing type and edge. A cell with several
       constrained pins or side states (every new flop and gate) could get another pin's trial.
     - minor
     - The caller names the pin and the side state, and a table with other states fails with
       their names.
     - ``tests/new_cell_constraints.rs`` (SCE's setup of sdfxtp_1 without a state fails and names
       both, with one it gives SCE's trial); ``tests/second_computations.rs`` names D.

Findings of the review of the sample-cost change
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - ngspice's ``stop when`` fires on a level. Both sample cells end their transient on an
       output that returns to where it started, so a stop on the last threshold holds at t = 0
       and ends the transient before any measured edge.
     - serious
     - The stop is armed at the end of the last input ramp (``Until::armed``), the level test
       comes first (a first test on ``time`` puts a solver breakpoint there and moves the solver
       path), three more points run after it fires, the old settle window stays as the stop
       time, and a point whose stop never fires fails with the node, level and arming time.
     - ``tests/sample_stop.rs``: at inv_1's fastest and slowest points the stopped transient ends
       three points past the level and every value up to there is bit for bit the full run's;
       armed at t = 0 it ends after five points and the point fails; a level never reached runs
       to the stop time and fails. ``arcs::stimulus`` unit tests place the arming time at the end
       of the last ramp of inv_1 and of dfrtp_4's clear.
   * - 18
     - A sample step finer than the nominal deck's 10 ps makes the centre rule measure the
       nominal deck's own error at the fast points.
     - serious
     - ``measure::solver::largest_step`` never goes below 10 ps, so the fast points keep the
       nominal settings. Their centre then sits on the nominal value (ratio 0.0000 at every
       CLK to Q point of dfrtp_4 at 10 ps in the floor study).
     - ``measure::solver`` unit tests (a point just below the 10 ps bound and one just above the
       upper bound are clamped, a point without a transition fails); ``tests/sample_floor.rs``
       judges the point with the fastest output edge of each cell, asserts its step is 10 ps and
       that the centre rule passes there. The half-step rerun at those points still fails
       (case 1 below).
   * - 19
     - A key without each point's step would let a half-step rerun read the full-step result.
     - serious
     - The key holds every point's ``Tran``, its largest step and stop condition included.
     - ``jobs::cache`` unit test: a cached sample rerun at half the step, or with another stop
       condition, misses; the same job hits.
   * - 20
     - Three plain halvings do not bring inv_1's worst fast entry under the limit, whose floor
       ratio is 3.81 at 10 ps, if the error falls by about 3 a halving.
     - serious
     - A convergence study at 10, 5, 2.5, 1.25 and 0.625 ps sets ``RATE`` (2.4), ``LEAST_STEP``
       (0.625 ps) and ``MOVES`` (2) in ``measure::solver``. A point that misses goes straight to
       the step that the rate predicts for half the limit and is judged again with its own
       half-step rerun, with its nominal run at the same step below 10 ps. inv_1's worst point
       goes from 10 ps to 0.625 ps in one move and reads 0.0107 there.
     - The convergence study in ``doc/monte_carlo.md``; ``tests/sample_floor.rs`` (inv_1's worst
       point misses at 10 ps and passes within ``MOVES``, every point of both cells passes, the
       nominal table at a refined point holds the refined run); ``measure::solver`` and
       ``characterise::sigma`` unit tests (a ratio just past 0.1 moves and one just inside stays,
       the worst entry decides in both orders, a point that misses after its last move leaves its
       cell's sigma out with the entry, step and ratio, a sample step above 10 ps moves alone).
   * - 21
     - The refinement's cost was left out of the CI budget, and a transient at 1.25 ps costs about
       5.4 times one at 10 ps, so a budget in plain transients no longer tracks time.
     - serious
     - A transient counts 10 ps over its largest step. The first pass of the samples counts against
       the list's ``budget`` and every move against its ``refine_reserve``, each checked before
       anything of that pass is simulated. The judging runs and the refinement are measured
       analysis time in ``doc/budget.md``.
     - ``tests/characterise.rs`` (``refinement_past_its_reserve_stops_before_simulating``, and
       ``budget_and_leaving_out`` for the nominal rounds); ``characterise::sigma`` unit test of the
       weighted cost of a pass; the two-core CI run in ``doc/budget.md``.

Cases found while building the sample decks
-------------------------------------------

Each case was found while the sample decks, their stop and the cubic crossings were built, by the
run or reading named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - At the nominal 10 ps step the solver floor fails at fast output edges: a rerun at half the
       step moves inv_1's rise_transition at (0.122474 ns, 0.00133517 pF) by 3.81 of its sigma
       of 200 samples, and 73 of 480 inv_1 and 32 of 528 dfrtp_4 entries of the floor study fail.
       The edges span three or four solver points, and their transition sigma is as small as
       0.03 ps. No step fraction changes these points.
     - serious
     - Fixed by the step refinement of findings 20 and 21. Every point is judged in
       characterise, and a point that misses moves to a finer step with its nominal run. In the
       characterise run of a668094 inv_1 refines 39 of 120 points and dfrtp_4 32 of 88, and every
       point of both passes. The row ``invarro:miss:sample-floor-nominal-step`` is dropped.
     - ``tests/sample_floor.rs`` (every point of both cells passes both rules).
   * - 2
     - ``delete all``, the obvious way to clear a stop, also removes the deck's ``.save`` lines, so
       the next transient saved every node.
     - minor
     - Stops are deleted by their numbers from ``status``, whatever the outcome of the point.
     - ``tests/sample_stop.rs`` (the next point of a job is bit for bit the same as when run
       first).
   * - 3
     - A stop that holds at the last point of a transient leaves ngspice's pause flag set, and the
       next transient of any circuit then ended after one point.
     - serious
     - Both stops carry ``time lt END``, a thousandth of the largest step before the stop time.
     - ``tests/sample_stop.rs`` (armed four, two and one points before the stop time, the next
       transient runs to its own stop time).
   * - 4
     - The measure unit tests gave waveforms as corners a few ns apart, and a cubic through such
       corners overshoots (2.4 V at 7 ns), so ten tests failed under cubic crossings.
     - minor
     - The same corners are sampled every 10 ps, as a solver writes them, and every expected value
       is unchanged.
     - ``src/measure/tests.rs``.
   * - 5
     - The solver floor test held that a sample deck at twice the nominal step fails the floor.
       With cubic crossings 20 ps passes at inv_1's two points (largest ratio 0.088).
     - minor
     - The test now holds that twice the step passes and four times fails (0.133).
     - ``tests/solver_floor.rs``.

Cases found while refining the step
-----------------------------------

Each case was found while the sigma samples moved into characterise and their step was refined, by
the run or study named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - At inv_1 (0.0230506 ns, 0.0005 pF) and (0.0531329 ns, 0.0005 pF) the worst ratio grows from
       10 to 5 ps (0.346 to 0.531, 2.74 to 4.17) before it falls, so a rate taken from single
       halvings at points that miss is 0.65, and a ``RATE`` below one would move the step up.
     - serious
     - ``RATE`` is taken over the span from 10 ps to the step at half the limit (1.66, 2.48, about
       2.6 and 3.0 to 5.4 at the study's six points) as the second least, rounded down to 2.4. The
       point at 1.66 reaches the limit on its second move.
     - The convergence study in ``doc/monte_carlo.md``; ``tests/sample_floor.rs``.
   * - 2
     - With the first ``RATE`` of 3.0, inv_1 at (0.01 ns, 0.0005 pF) passed its first move at
       0.0976, 2 percent inside the limit (characterise of the working tree before a668094).
     - minor
     - ``RATE`` 2.4 from the study. The same point now moves to 1.343 ps and reads 0.0433.
     - ``tests/sample_floor.rs``.
   * - 3
     - Die-level copies sat in a folder named by the process, so a die-draw deck's text changed
       from run to run and none of its results came back from the cache.
     - minor
     - One folder a seed, named by the seed and a digest of the copies, kept in the caller's build
       folder. Each copy is written through a rename, and a leftover that differs is rewritten.
     - ``variation::global`` unit tests; ``tests/kit_facts.rs``
       (``die_samples_keep_one_folder_a_seed``); ``tests/die_draw.rs``.

Cases found while writing the LVF tables
----------------------------------------

Each case was found while the early and late tables, their writer and their checks were built, by
the run or reading named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Judging the floor and centre rules against the smaller of early and late, as the tables
       are written, instead of the standard deviation, raised dfrtp_4's refined points from 32
       to 55 of 88 (inv_1 from 39 to 41 of 120), because its CLK to Q and clear tables lean up
       to 1.9 and 2.5 to one. The second move then needed 10,488 transients past the
       refinement reserve of 80,000, and no library was written.
     - serious
     - The reserve of ``cells/sample.toml`` is 90,000 (84,992 used). A point is judged on its
       first ten samples before the rest run and moves at once where it misses there, so that
       the samples that a refined point would never use are not run. dfrtp_4 refines at its own
       rate from the convergence study (3.0 in place of 2.4), which makes its refined transients
       about a quarter cheaper. The CI run of c40943c, with neither, took 3939 s.
     - ``characterise::sigma`` unit tests (a point at 0.1001 on its first samples moves and one
       at 0.0999 waits, a point with no move left or an empty side waits, early and late movers
       wait together, the cost of both stages, a move at a cell's own rate);
       ``measure::solver`` and ``arcs::stimulus`` unit tests of the rate; ``tests/sample_floor.rs``;
       the CI run in ``doc/budget.md``.
   * - 2
     - OpenSTA keeps one slew for each pin and edge, the worst over the arcs into it, so Q's
       fall slew sigma read back on CLK to Q was RESET_B to Q's.
     - moderate
     - ``sta/pocv.tcl`` and ``sta/readback.tcl`` disable the other arcs into the same pin while
       each arc is timed.
     - ``tests/pocv_sta.rs`` (readback equals the case tables for all 20 combinations of arc,
       edge, path type and table kind).
   * - 3
     - ``set sta_preset_clr_arcs_enabled 1`` is accepted in silence and does nothing, so the
       clear arc was never timed. OpenSTA 3.1 names the variable ``sta_preset_clear_arcs_enabled``.
     - moderate
     - The scripts set that name, and a missing path fails them.
     - ``tests/pocv_sta.rs`` (the RESET_B to Q paths are found on the good case).
   * - 4
     - OpenSTA reads a library with a sigma table missing from an arc without a warning and
       reports that stage's sigma as zero.
     - serious
     - ``sta/pocv.tcl`` fails on a zero or missing sigma on any stage of a cell that has sigma
       tables.
     - ``tests/pocv_sta.rs`` (``no_clear_sigma.lib``, ``no_inverter_slew_sigma.lib`` and a clear
       sigma below what six digits print fail; one just above passes).
   * - 5
     - A cell whose sigma run fails is left out of the library, and the release cells without a
       sample transient (sdfxtp_1, edfxtp_1, dlxtn_2, dlclkp_4, sdlclkp_2) would have failed
       their sigma run at its start and been left out with it.
     - serious
     - Only a cell whose kind has a sample transient runs sigma samples. The others keep their
       nominal tables, the report says that they have no sigma tables, and their rows stay on
       ``signoff/pending``.
     - ``arcs::stimulus`` unit test ``sample_transients_of_the_release_cells``. The release
       library has not been characterised again since.

Cases found while checking sigma against fresh Monte Carlo
----------------------------------------------------------

Each case was found by a synthetic run of the check's statistics or by ``invarro check-sigma`` on
the sample library, as named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Freedoms from each sample set's own fourth moment run high, and most where that set's
       sigma runs low, since a set without a tail sample gives both. 92 of 1000 synthetic clean
       runs missed, against a bound of 68.
     - serious
     - The shape is pooled over the table's grid and over the fresh points, and the larger of
       the two sets the freedoms of both sides.
     - ``stats::ratio`` unit test ``clean_runs_miss_within_the_family_rate`` (12 of 1000).
   * - 2
     - Every grid point of a table is sampled with the same seeds, so their errors move together.
       Taken as independent, interpolation at the middle of a cell would have given up to four
       times the freedoms of a grid point, and pooling the grid's shape gained no draws: in
       check-sigma runs of 2026-12-21, inv_1's shapes came out between 3.4 and 6.0 with 100
       samples a grid point against 4.6 to 5.2 with 200.
     - serious
     - Interpolation adds the grid points' standard errors as fully correlated, so it gains no
       freedoms, and the fresh samples give the second shape.
     - ``stats::ratio`` unit test ``interpolated_freedom_cases``; the clean runs above draw one
       set for all grid points of a table.
   * - 3
     - dfrtp_4's clear takes each grid point's sigma from its slower clock state. Where both
       nearly tie, the other's can be many times larger: fall_transition late at 1.288 ns, 8.0 fF
       is 4.28 ps in the table, 14.04 ps fresh.
     - serious
     - Not built. Either the clear gets a timing group for each clock state, or the points
       next to a flip take the larger sigma of both states. dfrtp_4 is left out of the sample
       library until then.
     - ``invarro check-sigma`` in CI; ``sample:liberty:sky130_fd_sc_hd__dfrtp_4/tt/present`` and
       the dfrtp_4 row of ``signoff/pending``.
   * - 4
     - The class's absolute figure takes the widest half-width of its intervals times its largest
       fresh sigma, so a point whose ratio passes never fails it, and the figure alone decides
       nothing.
     - minor
     - The figure is printed for each class as the error scale a reader compares with, and the
       ratio rule, which catches the small entries, is the binding one.
     - ``stats::ratio`` unit test ``each_rule_turns_just_past_its_bound``.
   * - 5
     - With dfrtp_4 left out by the check, the swap fault's clean run of ``check-early-late``
       reads CI's final library, which lacks the cell, and failed on it.
     - moderate
     - ``check-early-late`` passes over a cell that the library's header names as left out, and
       says so, and still fails on a cell that is neither there nor named.
     - ``characterise::early_late`` unit test ``a_left_out_cell_is_read_from_the_header_only``;
       signoff's faults check in CI.
   * - 6
     - The two cores ran the same sample transients up to a quarter slower in one CI run than in
       another (refined dfrtp_4 sample points at 873 ms against 638 ms), and the run of 991d0d8,
       with 100 fresh dfrtp_4 samples, ended 62 s inside the hour.
     - serious
     - dfrtp_4 takes 50 fresh samples, the least, about 131 s less on two workers. No other cut
       is made, and the margin stays below that variation.
     - ``doc/budget.md`` (the runs of 9f59530 and 991d0d8); the CI run of the commit that follows
       is in its closing note.

Cases found in the constraint trials
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - dfrtp_4 removal at CLK 0.01 ns, RESET_B 1.5 ns was 68 ps optimistic, because the trial
       stopped judging Q before the RESET_B ramp ended.
     - serious
     - Every trial judges until the settle window after its last ramp.
     - ``removal_replayed_through_ngspice``; ``arcs::constraint`` unit test.
   * - 2
     - Constraint tables stayed on the kit's 3 by 3 grid; 12 of dfrtp_4's 30 interior points
       missed 5 percent or 2 ps.
     - serious
     - Constraint and pulse width grids are refined as the delay grids are.
     - ``tests/constraint_between_points.rs``
   * - 3
     - Refinement stopped after two rounds with judged points past 5 percent or 2 ps.
     - serious
     - Tables gain points where a judged point misses the bound, four rounds more at most; then
       the cell fails.
     - ``every_check_left_by_the_refinement_within_the_bound``; ``tables`` unit tests.
   * - 4
     - dfrtp_4's CLK low pulse and two-axis tables missed the bound between judged points.
     - serious
     - Pulse widths judged on parabolas; two-axis intervals past 0.8 also at edge midpoints and
       quarter points; searches by their bracket's worse end.
     - ``tests/constraint_between_points.rs``; ``tables`` unit tests.
