Design review
=============

This table tracks every finding against the plan, from the first round
("Design review of the OLKA plan"), from the second review filed as issue 6,
and from the review of the plan change before step 5 ("Design review of the
OLKA plan", section "Review of the plan change before step 5", rows R14 to
R19). Rows R12 and R13 were found while the feet were sized (issue 10), and
row R20 comes from the repairs of the second review (issue 14). Row R21
comes from the review of the leaves-per-foot rule, given only the
requirement and the plan. Row R22 was found while the supply search was
built (issue 17). Rows R23 to R27 come from the review of the plan change
before the trees ("Design review of the OLKA plan", section "Review of the
plan change before the trees"), which moved the keeper study out of CI
into ``make report`` (issue 27). Row R28 was found when ``make mc1000``
ran on all five keeper cells (issue 36).
Each row says how the case fails, how serious it is, what we changed in
"OLKA architecture" (or why nothing changed), and which test or run covers it.
Where the part is not built yet, the last column names the step of
"OLKA architecture, Order of work" that will bring the check in.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - Magic grows pSD from the PMOS diffusion, so it stops about 0.12 um inside
       the cell side. Two of our cells side by side leave a gap narrower than
       pSD.b (0.31 um), and tie contacts off the 0.48 um grid half-overlap those
       of a kit cell sharing the rail.
     - serious
     - The drawing script sets ``MASKHINTS_PSD`` to the row band and writes the
       GDS itself. Tie contacts are centred on x = 0.24 + 0.48 k.
       ("OLKA architecture, The row")
     - signoff's abutment check against kit cells, run in CI, and
       tests/row.test, which reads our GDS and fails on a cell 0.24 um too wide
       and on a pSD band short of the side.
   * - R2
     - With one leaf's ``P`` cut, leakage alone keeps that leaf's ``x_`` at
       0.87 to 1.04 V of 1.2 V at every corner, so its ``Z`` never moves and a
       hold row that watches outputs passes.
     - serious
     - The hold row of ctree8_sk probes ``x_`` of every leaf and requires it
       within 10% of its rail. ("OLKA architecture, Blocks")
     - The foot and foot4 benches of olka_skfoot_4 already judge the leaf's
       holds on ``x_`` within 10% of its rail, and tests/foot.test shows that
       a leaf without keeper devices fails them. Step 7: the three trees and
       the leaf_p_cut fault.
   * - R3
     - The 0.26 um foot (foot_short) is told apart from the 1.3 um foot only by
       the pull-up write at tt 0.45 V. At ss no supply separates them, and a
       wider stack would close the window.
     - serious
     - Sizes are the smallest that meet the invariant at every stated supply,
       and no cell is resized to expose a fault. If foot_short survives, it
       stays a listed miss with its margins.
       ("OLKA architecture, The keeper invariant")
     - The foot_short fault in ``signoff run`` (CI). The foot sweep of
       ``make feet`` (in ``make report``) chose K = 18 (2.34 um) for
       olka_c2_wk_1, where every
       condition is met, so every miss at K = 2 is unlisted. In the fault's run
       in ``signoff run`` the drawn 0.26 um feet give four unlisted misses at
       tt 0.45 V (pull-up write 0.762 linear and 0.446 ln, pull-up hold
       linear, pull-down write linear 0.800), and the judge fails on them.
       The main stacks were not resized.
   * - R4
     - The locked pending list had no row for a study miss, and a per-cell
       row would also hide a second miss on the same cell.
     - serious
     - Misses are narrowed rows of the locked row ``study:invariant``, keyed by
       cell, corner, supply, side and form. Any key that is not listed fails.
       ("OLKA architecture, The keeper invariant")
     - tests/judge.test (a listed and an unlisted miss together fail, a stale
       row fails), the eight narrowed rows in signoff/pending, and
       ``signoff lock``.
   * - R5
     - Near threshold the currents are log-normal. At 0.45 V the keeper Ion
       minus 3 sigma goes negative, so hold "fails" while the weakest sample
       still restores hundreds of times the leakage.
     - serious
     - Each condition is judged as written and on ln I, and is met only when
       both forms are met. The report prints both with the extreme samples.
       ("OLKA architecture, The keeper invariant")
     - tests/judge.test (linear passes and ln fails, and the other way
       round), and the 200-sample invariant run (``make invariant`` in CI,
       and again in ``make report``): at 0.45 V the
       hold of olka_ac2_wk_1 and olka_c2sk_1 misses only in the linear form
       (ln margins 982 and 986), as this row predicted.
   * - R6
     - The hold search passed at its 0.30 V floor and returned the floor. A
       write judged by delay failed even the majority gate at 0.45 V, which
       measured speed rather than writability.
     - major
     - Writes are judged in DC from the old state. The floor is 0.10 V, both
       ends are tried first, and an unbracketed search prints "above" or
       "below" with no number. Delay is reported per supply and never judges.
       ("OLKA architecture, The keeper study")
     - Writes and holds are judged in DC, and delay stands beside them. The
       bisection between the two ends was replaced by the scan of row R19:
       50 mV steps down from 1.32 V, then a bisection of the first failing
       step to 2.4 mV. tests/supply.test search-below and search-above
       print no number for a search that passes everywhere and one that
       fails at 1.32 V. In the run of ``make study`` at commit 3a4e352 the
       majority gate writes in every sample from 0.116 V and holds at 125 C
       from 0.206 V, so it passes at 0.45 V.
   * - R7
     - With A = B = 1 and ``RESET_B`` low, a reset PMOS alone gives 41 uA
       against 91 uA of the main stack at 1.2 V, so ``Z`` stays high.
     - major
     - An NMOS gated by ``RESET_B`` is placed in series with the main pull-down
       stack, beside the reset PMOS. ("OLKA architecture, The cells")
     - signoff logic on olka_c2r_wk_1 at every corner in CI, and the clear
       arc with A = B = 1 in tests/reset.test, which fails on a stand-in with
       the reset PMOS alone and settles with the series NMOS.
   * - R8
     - The first budget came to 109 minutes on 2 cores and left out the
       lowest-supply searches.
     - serious
     - Samples run inside one ngspice process per worker with ``setseed``
       before every ``reset`` and a restart every 200 samples. The budget is in
       core-minutes from measured costs. ("OLKA architecture, Budget")
     - The stage times that ``make test`` prints, and the clean-clone runs
       under ``taskset -c 0,1``. With the lowest-supply searches in
       ``make study`` (14.6 core-minutes, measured on six cores), CI on a
       clean clone of commit f21141c under ``taskset -c 0,1`` took 2350 s,
       the study stage 1006 s of it. Since the study moved to
       ``make report``, CI on a clean clone of commit 1c858c4 took 964 s
       under ``taskset -c 0,1`` (views 700 s of it) and 448 s on 8 cores.
       With olka_c2_cfb_1 and olka_c2r_wk_1, commit ef39b0a took 1457 s
       under ``taskset -c 0,1`` (views 1156 s) and 518 s on 8 cores.
   * - R9
     - The Pelgrom second opinion used the threshold term only and gave 1.2%
       of current for the foot at 1.2 V against 3.0% from Monte Carlo, so a
       correct Monte Carlo would have failed it.
     - major
     - All four mismatch terms of the kit go in quadrature (3.1% against
       3.0%). ("OLKA architecture, Second opinions")
     - study/second_opinion.tcl in ``make study``, which ``make report``
       runs, and
       tests/second_opinion.test: Monte Carlo over Pelgrom 0.956 (foot NMOS,
       1.2 V), 1.031 (foot PMOS, 1.2 V) and 1.004 (minimum keeper NMOS,
       0.45 V), each within the 30% bound. A doubled term is caught.
   * - R10
     - Three leaves on one foot switch into a large load while a fourth holds.
       Their keepers stay on until their loaded ``Z`` falls and pull ``Q`` (or
       ``P``) towards the holding leaf's threshold. Found wrong within the
       rating: at 0.3 pF ``Q`` peaks at 0.39 to 0.56 V (ss to ff) and the
       holding ``Z`` moves at most 1.8%. It moves 5.6% at 1 pF and 14.1% at
       3 pF (ff, ``P`` side), and never flips.
     - minor (beyond the drive-1 load range only)
     - No circuit change. Driving the keeper gates from an inverter inside the
       leaf keeps the holding ``Z`` within 0.4% at every load, so it stays the
       remedy if the drawn cells show less margin. The tree gets a transient
       row so the drawn cells are checked.
     - The finding came from stand-in runs at schematic level, and that
       stand-in study is retired. The disturb run of the leaves-per-foot study
       (``make study``, run by ``make report``) repeats the case on the
       extracted cells:
       four leaves on one olka_skfoot_4, three switching into 0.3 pF with a
       0.0186 ns input edge while the fourth holds into 1 fF, at typ, slow and
       fast. The holding ``Z`` moves at most 1.8% of VDD (fast, held low) and
       its ``x_`` 30 to 38%, and ``Q`` peaks at 0.37 to 0.53 V. The run
       reports and does not judge. Step 7: the ctree8_sk transient with three
       leaves switching into the largest load while the fourth holds, both
       polarities, every corner, judged on ``Z``.
   * - R11
     - Three neighbours on one foot held at the old state tie ``Q`` (or ``P``)
       to the rail through their own keepers, which bypasses the long foot. The
       written leaf then sees 4.8 times the keeper Ioff of a leaf alone on the
       foot at 1.2 V (pull-up write) and 7.9 times (pull-down write). The
       pull-up write condition misses from 0.6 V down instead of at 0.45 V
       only, the pull-down one misses at 0.45 V where it was met, and one of
       200 samples is not written at 0.45 V against none for a leaf alone.
     - serious
     - The invariant currents, the lowest write supply and the Liberty delays
       of the shared leaf are measured with the rated number of leaves on the
       foot and the neighbours driven to the old state. Leaves per foot is
       judged at 0.45 V as well.
     - The finding came from stand-in runs at schematic level, and that
       stand-in study is retired. The foot4 bench of olka_skfoot_4 in
       ``signoff run`` (CI): four extracted leaves on one foot, the
       neighbours driven to the old state, written and held in DC at every
       corner. With the feet at K = 6 its worst write margin is 218.1 mV
       (slow) against 431.6 mV for a leaf alone, and tests/foot.test checks
       that the neighbours lower it. The foot sweep shows that no foot length
       from K = 1 to 20 brings the shared leaf's writes at 0.45 V above a
       margin of 0.93, so these misses stay listed. The transition study of
       ``make report`` gives the leaf's delay and energy with three
       neighbours holding the old state beside those of a leaf alone on one
       foot; the worst fall at 1.2 V is about 30% slower with the
       neighbours. The leaves-per-foot run of ``make report`` gives the
       invariant margins against the number of leaves on one foot: the
       pull-up write at 0.6 V falls from 1.84 (ln) with one leaf to 0.828
       with four and 0.627 with eight, and the write currents of every count
       are checked against a nominal operating point. The Liberty of
       olka_c2sk_1 and signoff's logic and arcs on it now use the leaf at the
       foot's rating with the neighbours holding the old state (see R15). At
       typ the A to Z fall at the Verilog point went from 0.185 to 0.245 ns.
       The lowest write supply with the neighbours holding waits for the
       supply search (``study:lowest_supply``, step 5(c)).
   * - R12
     - ngspice draws each sample's mismatch for the devices in netlist order,
       and Magic's extraction order moves with the layout. Redrawing
       olka_ac2_wk_1 with longer feet changed which draw its keeper got. The
       sweep on the redrawn cell then chose K = 9 where the sweep on the old
       drawing had chosen 14, and reversing the device lines moved its 0.45 V
       pull-up hold margin from 372 to 59.
     - serious
     - study/invariant.tcl sorts the device lines of every netlist it
       simulates by their nodes and model, so a device keeps its draws
       whatever the layout. With the sort the sweep chose K = 18 for
       olka_c2_wk_1 (13 before) and 16 for olka_ac2_wk_1. The margins at
       0.45 V still rest on one draw of 200 samples, so a K set by them is
       only as firm as that estimate.
     - tests/invariant.test (invariant-order: the same results with the
       device lines reversed; fails when the sort is taken out), and the
       full foot sweep of ``make report``, which fails when a cell is drawn
       at another K than the sweep chooses.
   * - R13
     - The leakage deck held each state with a ``.nodeset`` on the output
       only. With K = 14 feet, ngspice found the other state of
       olka_ac2_wk_1 at fast in A = 1, B = 0, while a transient from the same
       state held it (Z at 1.32 V after 100 ns).
     - major
     - The deck also sets the state node (``x_`` as drawn, ``x`` as
       extracted) to the opposite level.
     - tests/leakage.test (leakage-deck-state-node), and the characteriser's
       own check that each operating point keeps its state, in every
       ``make views``.
   * - R14
     - With three neighbours holding, the shared leaf falls in 337 ps against
       254 ps alone (+33% against a 10% limit), so leaves per foot at 1.2 V is
       at most 3. At 0.45 V even one leaf on a K = 6 foot misses (write ln
       0.550), and the plan did not say what to print. Area per C-element
       still divided the foot by four.
     - serious
     - The foot's rating is leaves per foot at 1.2 V, capped at four, and area
       per C-element divides by the rating. "none" is printed where N = 1
       fails, and wherever four exceeds the measure it is said. The 10% delay
       limit applies to the leaf that switches last.
       ("OLKA architecture, The keeper study, Figures")
     - tests/leaves.test: leaves-figure-none (one leaf that misses gives
       "none"), leaves-figure-delay-binds and leaves-figure-limit-edges (the
       last leaf's growth at 9.9% and 10.1%), leaves-figure-first-leaf-ignored
       (the first leaf's delay does not judge), leaves-rating (the figure
       capped at four). The leaves-per-foot run of ``make report``, with
       1 to 8 leaves at 1.2, 0.6 and 0.45 V: 8 (the largest count run), 2 and
       none. The last leaf grows 1.8% at four leaves and 4.4% at eight at
       1.2 V, so the invariant binds at the lower supplies and the cap sets
       the rating of four. The first leaf's fall grows 32% at four leaves.
       ``make study`` fails when the rating in tcl/cells.tcl is not the
       figure at 1.2 V capped at four, and when the second opinion (the tree
       again at one leaf, the figure and one more, in decks built apart)
       disagrees.
   * - R15
     - One fixture cannot hold the old state for both edges: before a Z rise
       the neighbours need A = B = 0, before a Z fall A = B = 1. Fixed inputs
       give about 254 ps where the leaf at its rating takes 337 ps, and
       neighbours on the cell's own supply add their energy and 330 to 430 pW
       of leakage to the leaf's Liberty.
     - serious
     - The neighbours' inputs follow Z through voltage-controlled sources, and
       the neighbours run from supply sources of their own inside the fixture.
       ("OLKA architecture, Characterisation")
     - tests/characterise.test: surroundings-rating-4 and
       surroundings-rating-2 (the lines at two ratings), surroundings-sources
       (inputs and supply of every neighbour on a VCVS), fixture-in-decks
       (every deck of the leaf holds them), toml-fixture (signoff's fixture
       is the same text), and ngspice-neighbour-supply (on a stand-in leaf
       with 1 Gohm across its supply, the leaf's VDD carries 1.2 nA with and
       without neighbours and the neighbours' own supply 3.6 nA). The arcs
       and logic of ``signoff run`` on both configurations run the leaf in
       these surroundings. A short run of the characteriser's decks on the
       extracted cells at typ gave the leaf's own leakage per state within
       0.01 pW of that with the foot alone, while the neighbours' supply took
       158 to 435 pW. The neighbours' supply took 13.2 fJ (Z rise) and
       34.7 fJ (Z fall) of the A arcs at the Verilog point, and neighbours
       that follow Z rather than stay at the old state added 1.4 and 0.9 fJ
       to the leaf's internal energy of 7.9 and 21.5 fJ through the foot.
   * - R16
     - The delay second opinion asked for a B to Z fall of olka_ac2_wk_1,
       which has no such arc, so a missing input would fail the check.
     - minor
     - The second opinion compares every arc that the cell's function has.
       ("OLKA architecture, Second opinions")
     - tests/transitions.test: transitions-events-ac2-no-b-fall (the cell has
       no B last fall and no fall together), transitions-order-delay-no-arc
       (the report's look-up gives "no arc", never a delay) and
       transitions-compare-ac2-no-b-fall (no comparison is made for it), and
       tests/report.test report-side-no-arc. In ``make study`` the check
       compares every other arc of the cell with its Liberty arc.
   * - R17
     - The plan said that a minimum keeper device is best because a longer one
       is weaker. That is false for the NMOS: at 0.45 V a longer NMOS is
       stronger up to about 3.7 um, while a longer PMOS is weaker at every
       length (0.245 uA at 0.13 um, 0.196 uA at 0.26 um).
     - minor
     - The plan keeps the paper's minimum keeper devices and gives the measured
       NMOS result as the reason a longer device does not shorten the foot.
       ("OLKA architecture, The keeper invariant")
     - None needed: plan text only. The drawn keeper devices are 0.15 x
       0.13 um in every keeper cell.
   * - R18
     - The foot window in CI saves less than the budget implied: the shared
       leaf at K = 6 needs K = 5 to 20 at about 45 s a run, so the window is
       about 63% of the full sweep, and the budget still counted a second foot
       length.
     - minor
     - The window is budgeted at about 14 core-minutes and the second length
       is dropped. ("OLKA architecture, Budget")
     - CI ran ``make feet-window``, each cell from its drawn K - 1 to 20,
       until the study left CI (R24 and R25). ``make report`` now runs the
       full sweep with its choice of K, and ``make feet-window`` stays as a
       quicker check outside CI.
       tests/feet.test window-every-drawn shows on five stand-in tables that
       the window and the full sweep agree at every drawn K from 1 to 21.
       Measured on the build of CI's clean clone of commit 26fb883 (8
       cores): the window took 189 s and 19.4 core-minutes, the full sweep
       251 s and 26.2 core-minutes, so the window costs 74% of the sweep,
       above the budget's 14 of 22 core-minutes. The budget is not met and
       the window stays as the cheapest check that chooses as the sweep does.
   * - R19
     - The lowest supply is not monotone in VDD. Under mismatch, seed 19 of
       olka_c2_wk_1 fails its pull-up write from 0.11 to 0.35 V and passes at
       0.10 V, so a bisection that tries both ends first reports "below
       0.10 V" for a cell that fails at 0.30 V.
     - serious
     - The search scans down from 1.32 V in 50 mV steps to the first failing
       supply, then bisects to 2.4 mV above it, and the report states the
       50 mV resolution. ("OLKA architecture, The keeper study")
     - tests/supply.test search-band: seed 19 fails from 0.11 to 0.35 V
       and passes at 0.10 V and at 1.32 V, and the search reports the top of
       the band within 2.4 mV. The run of ``make study`` at commit 3a4e352
       shows the case on the drawn cells: 8 samples of olka_c2_wk_1 fail
       their write in the scan and pass again at 0.10 V (seed 26 fails from
       0.32 down to 0.17 V and passes at 0.12 and 0.10 V), and the shared
       leaf has 6 such samples alone and 7 with its neighbours. The 1 mV
       sweep of the second opinion, each point drawn again and let go a
       decade at a time, agreed with all 20 bracketed searches of that run.
       The
       bisection runs only the samples that failed at the bracket's lower
       end, so a band narrower than 50 mV in another sample can be missed,
       as the plan accepts.
   * - R20
     - On the kit's 7 x 7 grid our tables were far off between grid points. An
       independent ngspice run at 1.9 ns and 12 fF found -6.1% and -6.3% at
       typ. bench/grid.tcl then compared every table with ngspice at the
       centre of every grid cell of the committed 7 x 7 Liberty and found 6
       misses at typ (worst -6.7%, 20.7 ps), none at slow and 22 at fast
       (worst -19.4%, 15.4 ps, olka_ac2_wk_1, B to Z rise, 1.885 ns,
       12.2 fF). The delay is concave in load below 23.4 fF and bends with
       slew above 0.64 ns. Every miss was optimistic, the table faster than
       ngspice.
     - serious
     - The index gets the slews 0.952, 1.678 and 2.093 ns and the loads 0.006
       and 0.012 pF, and keeps every point of the kit's grid, so our tables
       still meet the kit's at its points. The values at the kit's points did
       not change. The Verilog delays stay at the kit's second slew and load
       (0.0966 ns, 0.0234 pF), found by value.
       ("OLKA architecture, Characterisation")
     - ``make grid``: every centre of every table at three corners within the
       bound, worst 0.75 of it. The configuration of kind "models"
       (signoff/olka_models.toml) in CI, which compares one centre of every
       table. tests/characterise.test (grid-kit-points reads the kit's own
       Liberty), tests/grid.test and tests/models.test.
   * - R21
     - Leaves per foot was "the largest N for which both conditions hold".
       With the invariant passing at 1, 2 and 4 to 8 leaves and missing at 3,
       that gives 8 and a rating of four, although the second foot of
       ctree8_sk carries exactly three leaves. With a miss at 4 alone, the
       cap would rate the foot at the failing count. A review of the change,
       given only the requirement and the plan, also found that the
       neighbours at the old state are the worst case for a write but the
       best for a hold: with three neighbours in the same state the keeper
       Ion of the pull-up hold at 1.2 V is 24.4 uA against 5.88 uA for one
       leaf.
     - serious
     - Leaves per foot is the largest N up to which every count passes both
       conditions, "none" where one leaf fails, and the limit by each
       condition alone follows the same rule, so the figure is the smaller
       of the two. Counts that pass above a failing one are named in the
       report. Neighbours in the other state leave the leaf's keeper on its
       foot alone, so the hold of every count is bounded by the hold at one
       leaf, which the study runs.
     - tests/leaves.test: leaves-figure-pass-fail-pass (a count above a
       failing one is not taken), leaves-passing-above (such counts are
       named), leaves-figure-none. A one-off nominal operating point of the
       split leaf on the extracted cells (2026-12-23, not committed) gave
       the keeper Ion with three or seven neighbours in the other state
       within 0.1% of one leaf's at 1.2, 0.6 and 0.45 V on both sides. At
       one leaf every hold condition is met but the pull-up hold at 0.45 V
       in linear form, a listed miss.
   * - R22
     - An operating point started from a ``.nodeset`` does not keep the old
       state when Newton's first attempt fails: ngspice then falls back to
       gmin or source stepping, which set every node to 0 V first. Run that
       way, seed 56 of olka_c2sk_1 with three neighbours lost its hold at
       0.37 V, 125 C, although it holds at 0.32 and 0.42 V and holds at
       0.37 V when let go slowly. A nodeset on one node alone let gmin
       stepping find the other state of olka_c2_wk_1 (seed 8, hold at
       1.07 V).
     - serious
     - The search holds the state node at its old level through 1 ohm and
       lets it go in one DC sweep step, with gmin and source stepping off,
       so that a point that does not converge says so. Such a point (2380 in
       the run at commit 3a4e352) is let go again a decade at a time, each
       decade solved from the one before. The plan's wording, a ``.nodeset``
       at the old state, is kept in meaning: every point starts from the old
       state.
     - tests/supply.test figures-no-convergence, figures-no-operating-point,
       settle-short, settle-missing and deck-shared. The run of
       ``make study`` at commit 3a4e352 gave the same 24 figures as a run
       with gmin stepping on, and its 1 mV second opinion, which lets every
       point go a decade at a time after a fresh draw, agreed with all 20
       bracketed searches.
   * - R23
     - The tree_hold bench held only the all-low, all-high and
       one-subtree-switched states. In each of them every leaf has equal
       inputs and a stack drives ``x_``. With ``P`` cut, ``x_`` is 1.200 V at
       A = B = 0 and 0.908 V (24% off) only at A = 1, B = 0, so leaf_p_cut
       passed every listed state.
     - serious
     - The held states are every prefix of the staggered input sequence,
       rising and then falling, so that each C-element holds once with its
       inputs apart at each level of ``Z``. ("OLKA architecture, Blocks")
     - Issue 30: the leaf_p_cut fault with ``fails = "spec:tree_hold"``.
       Until then the locked row ``olka:spec:tree_hold`` stays in
       signoff/pending.
   * - R24
     - Judging the global Monte Carlo (mos_tt_stat) in ``make report`` would
       block the report. It misses 16 conditions, 12 of them met in the
       mismatch run (olka_c2_wk_1 0.45 V pull-up write, linear 0.198). Left
       unlisted they fail ``make report``, and listed under the same keys
       they would be stale rows for CI's mismatch judge, which would also
       lose foot_short's expected unlisted miss.
     - serious
     - The global section is printed beside the mismatch run and never
       judged. ("OLKA architecture, The study outside CI")
     - ``make report`` runs study/judge.tcl on the mismatch results only
       (``make invariant``), and study/report.tcl prints the global
       margins in their own columns. CI's ``make report-check`` holds CI's
       mismatch margins to the report's (tests/current.test
       current-margin-equal, current-margin-report-above and
       current-margin-report-below), and the foot_short fault in
       ``signoff run`` still fails on its unlisted miss.
   * - R25
     - A datasheet built from study results and checked by ``[[rebuilt]]``
       would make CI rebuild the study, about 1800 s on two cores at nine
       cells, and bring CI to about 4000 s.
     - major
     - A view that needs a study figure reads it from the committed report,
       whose inputs CI checks by hash. ("OLKA architecture, The study
       outside CI")
     - tests/current.test current-views-without-study: no file under
       build/study is reached from ``make views``, ``make block``,
       ``make signoff`` or ``make signoff-models``, and a views rule given
       the supply results fails it. The datasheets of issue 22 will read the
       report, and their ``[[rebuilt]]`` check runs in CI.
   * - R26
     - The tree table rests on inputs that the hashes do not name. A change
       to blocks/olka_trees/config.mk moves wire length, SPEF and latency
       without changing any hashed file, so CI would pass with an old tree
       table, and report.json holds run times, so a hash of it always
       differs.
     - major
     - CI compares the report's tree table, to the digits that it prints,
       with its own block and signoff figures, and the hash table lists
       blocks/ and the trees' schematics. ("OLKA architecture, Blocks")
     - Issue 31: the report check with a case of one tree figure off in its
       last printed digit. The report has no tree table yet.
   * - R27
     - tree_disturb loaded the wrong leaf. With 0.3 pF on the holder and
       5 fF on the switching leaves the holder's ``x_`` moves 15.5 to 26.4%,
       and with 0.3 pF on the switching leaves 34.1 to 36.0%, because their
       slow ``Z`` keeps their keepers on against ``P`` or ``Q`` longer.
     - minor
     - The three switching leaves drive 0.3 pF and the holder keeps its tree
       load. ("OLKA architecture, Blocks")
     - Issue 30: tree_disturb at every corner. Until then the locked row
       ``olka:spec:tree_disturb`` stays in signoff/pending.
   * - R28
     - ``make mc1000`` was not run again when two keeper cells were added,
       and failed on five unlisted misses at 0.45 V.
     - minor
     - Run again; each miss listed under its own key.
     - ``make mc1000`` at 5d29bc6.
