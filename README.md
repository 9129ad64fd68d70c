# OLKA

OLKA is a small library of state-holding cells for the IHP SG13G2 PDK, built to pick the keeper for our completion-detection trees. Each cell is a C-element with an internal state node `x_` and a buffered output `Z = not x_`. The rival keeper topologies are drawn as row cells that abut and route with the kit's sg13g2_stdcell, extracted, characterised at the kit's three corners, and compared after extraction.

## Cells

| cell | topology | ports | width | Z rises when | Z falls when |
|---|---|---|---|---|---|
| olka_c2_wk_1 | weak feedback, split keeper, private feet (K = 18) | A B Z VDD VSS | 12 sites, 5.76 um | A and B | not A and not B |
| olka_c2_maj_1 | Martin's keeperless majority gate | A B Z VDD VSS | 10 sites, 4.80 um | A and B | not A and not B |
| olka_c2sk_1 | weak feedback leaf, keeper feet shared through P and Q | A B P Q Z VDD VSS | 7 sites, 3.36 um | A and B | not A and not B |
| olka_skfoot_4 | the shared feet (0.15 x 0.78 um PMOS from VDD to P, NMOS from Q to VSS, K = 6), rated for four leaves | P Q VDD VSS | 4 sites, 1.92 um | no logic | no logic |
| olka_ac2_wk_1 | asymmetric C-element, weak feedback, split keeper, private feet (K = 16) | A B Z VDD VSS | 11 sites, 5.28 um | A and B | not A |
| olka_c2_cfb_1 | Sutherland's combinational feedback, keeper stacks of minimum devices | A B Z VDD VSS | 7 sites, 3.36 um | A and B | not A and not B |
| olka_c2r_wk_1 | weak feedback, split keeper, private feet (K = 18), active-low reset | A B RESET_B Z VDD VSS | 13 sites, 6.24 um | A and B and RESET_B | (not A and not B) or not RESET_B |

For comparison, the C-element built from kit cells (nand2_1, nand2_1, o21ai_1) is 6.24 um (13 sites) wide.

The main stacks and the output inverter of both cells use the drive of sg13g2_inv_1: NMOS 0.74 um, PMOS 1.12 um, L = 0.13 um. The PMOS stack writes against the NMOS keeper foot, so it gets the full 1.12 um although it has two devices in series.

**olka_c2_wk_1.** The keeper is an inverter from Z back to `x_`, split as in the shared-staticizer paper (figure 2b): a minimum device (0.15 x 0.13 um) gated by Z sits at `x_`, and below it a long foot (0.15 x 2.34 um, K = 18, see "Foot length" below) with its gate tied on. In the layout the main stacks fill the left half of the cell. The keeper runs as a 0.15 um strip along the outer edge of each band, so the feet lie along x, and the freed middle of the cell carries the foot gate ties and the x_ and Z wires. The layout script takes K as one variable and computes the width: what lies right of the feet moves right in steps of 0.24 um, so that the Z pin stays on the pin grid.

**olka_c2_maj_1.** The pull-down is factored as `A&B | Z&(A|B)`, that is MNA1-MNB1 in series beside MNZ in series with MNA2 parallel to MNB2, and the pull-up is its mirror. This factoring keeps at most two devices in series with five devices a side, and every device is sized as a gate. Its diffusion is cut into three pieces (x_ A1 n1 B1 VSS, then n2 B2 VSS A2 n2 Z x_, then the inverter) so that B1 and B2 join by a poly bar and the Z gate reaches its contact under the x_ strap. The cell uses Metal1 only.

**olka_c2_cfb_1.** The main stacks are those of olka_c2_wk_1. The keeper is Sutherland's combinational feedback, drawn as two stacks of their own: `Z & (A | B)` pulls `x_` down and `!Z & (!A | !B)` pulls it up, each a device gated by Z at `x_` in series with two parallel devices gated by A and B, all 0.15 x 0.13 um. Whenever one main stack drives, the keeper branch that would oppose it has both its input devices off, so the keeper never fights a write and the cell needs no foot. The circuit is that of olka_c2_maj_1 with the keeper at minimum size. In the layout the Z-gated keeper devices sit next to `x_`, and each keeper's B device is a horizontal gate across a diffusion branch that loops back to the inverter's supply, so the keeper nodes need no contact. `x_` has one contact per band, so that the A and B wires can pass it.

**olka_c2r_wk_1.** This is olka_c2_wk_1 with an active-low reset. A 0.56 um PMOS gated by `RESET_B` pulls `x_` up, and a 0.74 um NMOS gated by `RESET_B` sits at the VSS end of the main pull-down stack (`x_`, A, B, RESET_B, VSS), so that A = B = 1 cannot hold `x_` low during reset (row R7 of the design review). A 0.15 um reset PMOS left Z high at ss and 0.45 V, and in 200 samples of mos_ss_mismatch at 0.45 V it failed in 147, 0.30 um in 27 and 0.50 um in 1. At 0.56 um, half the main stack's width, none of 200 samples failed at tt or ss at 0.45 V and 25 C. At 0.45 V, which is outside the library's corners, the reset still fails in a larger draw at ss and in most samples at ss and -40 C. Right of gate B the layout is that of olka_c2_wk_1 moved right by three pin pitches, with the reset devices and the RESET_B pin at the left. The feet take K from the foot sweep like the other cells, and the script draws DRC-clean at every K from 10 to 22.

**olka_c2sk_1 and olka_skfoot_4.** The leaf is olka_c2_wk_1 without its feet. The sources of its two minimum keeper devices are the pins P (PMOS keeper) and Q (NMOS keeper), and one olka_skfoot_4 feeds the P and Q nets of up to four leaves. The leaf's layout keeps the stacks of olka_c2_wk_1 and ends each keeper strip in a contact for P or Q, then the output inverter. The foot cell holds only the two long devices with their gates tied on. Its layout script also takes K: for feet shorter than 1.30 um the right part moves left, by at most 0.50 um, where the two gate ties come within poly spacing of each other.

The leaf holds state only with a foot on P and Q, and in a tree it shares that foot with other leaves. signoff and the characteriser therefore judge it in the same surroundings: one olka_skfoot_4 and as many more olka_c2sk_1 as the foot's rating less one (three at the rating of four), all on the same P and Q. The lines come from `::spice::surroundings` in tcl/spice.tcl, signoff/olka_library.toml repeats them as the leaf's `fixture` (with P and Q left to it by `bias`), and tests/characterise.test holds the two equal. A VCVS copies Z onto the neighbours' inputs, so that before every edge they hold the leaf's old state, which is what a timing tool must assume, and Z sees no load from them. A second VCVS copies VDD as the neighbours' supply, so their own currents never reach the leaf's VDD. The leaf's Liberty leakage still includes one foot, and the currents that cross P and Q between the leaf and its neighbours. In the characteriser's run of `make views` at typ the mean is 236.5 pW from VDD and the inputs, of which 123.0 pW go into the leaf itself. Against the same decks with the foot alone, the leaf's own share does not move, while the total falls by up to 63 pW in the states where the neighbours' stacks hold P and the leaf's `x_` hangs on its keeper, and rises by 7 pW where the foot feeds the neighbours' off PMOS keepers. In a tree, the foot's own Liberty entry repeats the foot's share, so the tree's leakage from Liberty is high by one foot per leaf. P and Q are `inout` pins with no function. Their capacitance is charge over swing of a ramp on the pin, with the inputs holding the state in which the keeper device on that pin is off, and with the foot and the neighbours moved off that pin. The foot's pin capacitance is a small-signal AC figure at the level the foot holds the pin at, because its devices never turn off. signoff does not simulate these capacitances again, so tests/characterise.test compares both methods with a 10 mV step in a transient on stand-in netlists. Run once by the same procedures on the extracted cells at typ, the step gave 0.439 and 0.411 fF on the leaf's P and Q at mid-supply (ramp 0.442 and 0.414 fF). The foot's AC figures at typ are those of the typical Liberty, 0.929 and 0.935 fF on P and Q. A 10 mV step on the extracted foot gives less than these, because the foot's channel is a distributed RC that stays on, so the two methods agree on the stand-in netlists but not on the extracted foot.

The Liberty delays of the leaf at typ and 23.4 fF, with one foot (lib/ at a0959b2) and at the foot's rating (lib/ now), are:

| arc | slew 0.0966 ns, one foot | at its rating | slew 0.6408 ns, one foot | at its rating | slew 2.5074 ns, one foot | at its rating |
|---|---|---|---|---|---|---|
| A to Z rise | 0.169 ns | 0.178 ns | 0.279 ns | 0.357 ns | 0.354 ns | 0.779 ns |
| A to Z fall | 0.185 ns | 0.245 ns | 0.339 ns | 0.554 ns | 0.630 ns | 1.477 ns |
| B to Z rise | 0.163 ns | 0.174 ns | 0.269 ns | 0.334 ns | 0.354 ns | 0.709 ns |
| B to Z fall | 0.178 ns | 0.239 ns | 0.308 ns | 0.489 ns | 0.539 ns | 1.206 ns |

The slower the input, the more the neighbours slow the leaf: at 2.5074 ns the fall more than doubles.

The foot has no logic, so signoff judges it by two benches, generated by bench/foot_deck.tcl:

| bench | circuit | figures (bound) |
|---|---|---|
| foot | one leaf on one foot | written (1), written_margin_mv (above 0), held (1), held_margin_mv (above 0) |
| foot4 | four leaves on one foot, the three neighbours driven to the old state | four_written (1), four_written_margin_mv (above 0), four_held (1), four_held_margin_mv (above 0) |

Both are judged in DC at every corner. A write starts from a `.nodeset` at the old state with the write inputs applied, and is met when the operating point has `x_` within 10% of the new rail. A hold starts from a `.nodeset` at the held state with either input pattern that holds, and is met when `x_` stays within 10% of its rail. Beside each flag, the margin is how far the input levels can move from their rails toward failure before the result flips, found by bisection to 0.9 mV. The bench prints each case's flag and margin, and the binding rows take the worst. signoff's extracted netlists name the schematic's `x_` net `x`, so the benches probe `v(xleaf.x)` and cannot run on the schematic (`signoff sim --schematic`).

| bench, corner | written margin | held margin |
|---|---|---|
| foot, typ | 474.3 mV | 441.8 mV |
| foot, slow | 431.6 mV | 403.2 mV |
| foot, fast | 544.9 mV | 448.3 mV |
| foot4, typ | 237.9 mV | 568.4 mV |
| foot4, slow | 218.1 mV | 519.4 mV |
| foot4, fast | 315.8 mV | 594.3 mV |

These figures are from `signoff sim signoff/olka.toml foot` and `foot4` on the extracted netlists, with the feet at K = 6. The neighbours cut the write margin by half, as row R11 of the design review predicted, and the worst write is the pull-up write (x_ rising against the NMOS keeper). Neighbours held at the same state as the leaf under test raise its hold margin. The margins depend on the path that ngspice's Newton iteration takes from the `.nodeset` near the point where the old state vanishes: with both circuits in one deck and no nodeset on `x_`, the same cells gave margins up to 67 mV apart (slow, four leaves, hold high). The flags at the nominal levels did not change.

**olka_ac2_wk_1.** This is olka_c2_wk_1 without the B PMOS. `A & B` pulls `x_` down, `!A` pulls it up through one PMOS, and the cell holds only with A = 1 and B = 0, by the same split keeper with private feet of 2.08 um (K = 16). B's poly stops at its contact above the n band. Its Liberty has three arcs (A rising with B, A falling in either state of B, B rising with A), and no B arc to a falling Z. The A falling arc has no `when`: at each point its tables hold the slower state's delay and the larger transition, so they are pessimistic for maximum delay and optimistic for minimum delay.

## The reset of olka_c2r_wk_1

`RESET_B` low forces Z low from any state, so its falling arc to Z is a Liberty `clear` arc, characterised in every state of A and B that lets Z be high. Its tables (`when : "A|B"`) hold at each point the slowest state's delay and the largest transition, so they are pessimistic for maximum delay and optimistic for minimum delay. Once the reset is released the cell follows its inputs again, and with A and B high the release itself raises Z, so the rising arc from `RESET_B` is an ordinary combinational arc. `RESET_B` is the third input of the statetable.

The release of the reset races an input only where the order of the two decides the state. tcl/cells.tcl finds these races from the function: with B high, a release before A falls leaves Z high, and a release after it leaves Z low (and the same for B with A high). bench/characterise.tcl bisects the time by which the release leads the input's falling edge (50% to 50%) until the output ends at the other level, at each pair of slews of the kit's 4 x 4 constraint grid (0.0186 to 2.5074 ns), and takes the worst over the side states. That time is the `recovery_falling` constraint. Since the output's end level decides both orders, the `removal_falling` constraint is the same time with its sign changed, so that a release that lags the edge by more than its negative works. The `min_pulse_width` of a low pulse on `RESET_B` is the shortest pulse that clears a held 1, bisected the same way in both hold states. A bisection takes 12 rounds over a bracket of 1.5 ns on each side, and a bracket whose ends do not give the two levels fails the run. The Verilog model checks `$recrem` and `$width` at the first point of each table. The constraints hold with 1 fF on Z. Because the keeper is gated by Z, a larger load on Z needs a longer recovery than the Liberty gives.

| corner | recovery against A falling (removal is its negative) | minimum low pulse |
|---|---|---|
| typ | 0.073 to 0.487 ns | 0.079 to 0.693 ns |
| slow | 0.111 to 0.787 ns | 0.114 to 1.024 ns |
| fast | 0.042 to 0.321 ns | 0.055 to 0.273 ns |

signoff's `arcs` check simulates each constraint at one grid point. In `signoff run` on the views of commit 34c17d3 in the work tree, the cell worked at every recovery, removal and pulse width at every corner and was disturbed 30% short of it (at typ, a recovery of 198.5 ps against A worked at 208.4 ps and was disturbed at 138.9 ps). tests/reset.test covers the races and pulses from the function, the decks, the Liberty groups and the model, and it runs the clear arc with A = B = 1 on two stand-in netlists: with the reset PMOS alone the output never crosses and the characteriser stops, and with the series NMOS it settles low.

## Planned cells

The other cells of the plan (olka_c2_cfb_1, olka_c2r_wk_1, olka_c3_maj_1 and the drive-2 of the keeper study's winner) are listed in signoff/pending until they are drawn. ctree8_sk gets a transient row at every corner in which three leaves switch into the largest load while the fourth holds, for both polarities, judged on `Z` (rows R10 and R11 of the design review). The hold row's bound of `x_` within 10% of its rail applies to settled states only, because the holding leaf's `x_` moves 30 to 38% of VDD during this transient while its `Z` stays put (the disturb run below). The keeper gates stay on `Z`. An inverter inside the leaf driving them is the remedy if the tree shows less margin.

## The row

These are our own numbers. They match the kit's sg13g2_inv_1, nand2_1 and o21ai_1, and tests/row.test reads each built GDS and checks them.

| feature | value |
|---|---|
| cell height | 3.78 um, PR boundary (189/4) from y = 0 to 3.78 |
| site | CoreSite, 0.48 um; every width is a multiple of 0.48 um |
| VSS rail | Metal1, y = -0.22 to 0.22, full width |
| VDD rail | Metal1, y = 3.56 to 4.00, full width |
| NWell | y = 1.75 to 4.17, 0.24 um past each side |
| pSD | PMOS band y = 1.76 to 3.60 and substrate tie band y = -0.18 to 0.18, both 0.07 um past each side |
| substrate tie | Activ y = -0.15 to 0.15 under VSS, full width |
| well tie | Activ y = 3.63 to 3.93 under VDD, full width |
| tie contacts | 0.16 um squares centred on x = 0.24 + 0.48 k, one per site, under both rails |
| signal pins | Metal1 pin shapes (8/2) with labels (8/25), label centred on x = 0.24 k, at least 0.18 um clear of both rails |

Every cell carries its own ties, so a block needs no tap cells. Magic grows pSD from p-diffusion only, which would stop short of the cell side and break pSD.b between two of our cells, so tcl/draw.tcl sets the `MASKHINTS_PSD` property to both pSD bands and writes the GDS from the drawing script. A .mag file that is saved and reloaded loses that property, so no .mag is kept. The NMOS and PMOS channels keep 0.30 um to the pSD edges (pSD.i, pSD.j).

The numbers are held once in tcl/row.tcl. The cells' shared Magic helpers (rails with ties, contact columns, gate contacts, pins and LEF properties) are in tcl/draw.tcl.

## The routed block

blocks/olka_trees is a small completion structure that uses every row cell of the library beside kit cells. Eight request inputs and `reset_b` come in through sg13g2_buf_1. olka_c2_wk_1 and olka_c2_maj_1 each join two requests, an olka_c2sk_1 joins their outputs, a second olka_c2sk_1 joins the next two requests, and both leaves share one olka_skfoot_4 on the nets foot_p and foot_q. olka_ac2_wk_1 joins the two leaves, so its output falls as soon as the first join falls. olka_c2_cfb_1 joins the last two requests, and olka_c2r_wk_1 joins its output with that of olka_ac2_wk_1 under `reset_b` to give `done`. The SDC has only a virtual clock, which gives the ports a reference, because the block is asynchronous.

`make block` runs the OpenROAD flow scripts (platform ihp-sg13g2) in build/blocks/olka_trees, with our LEF, GDS and the three Liberty corners added through ADDITIONAL_LEFS, ADDITIONAL_GDS and ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS. Our cells stay as drawn and instantiated in three ways:

- Yosys reads our cells from Liberty as black boxes and never maps logic onto them, because they are in DONT_USE_CELLS. The resizer cannot swap them for the same reason.
- blocks/olka_trees/preserve.tcl runs before the floorplan (PRE_FLOORPLAN_TCL). It sets dont_touch on every OLKA instance and on the foot nets. Without it the floorplan's dead-logic pass removed olka_skfoot_4, which has no output. It joins the supplies first, because global_connect skips dont_touch instances and left our VDD and VSS pins open.
- signoff's `routed` check takes the block's odb and GDS and fails when a library cell has no instance or differs from the cell as now drawn, and tests/block.test fails when the Verilog has no instance of a library cell.

The kit buffers are not protected. The flow replaced out_buffer by its own port buffer (output1).

| figure | value |
|---|---|
| die | 220 x 220 um, core 20 um inside (31,215 um2), as the platform's power grid needs |
| instances | 18: 8 OLKA cells and 10 sg13g2_buf_1, plus fill |
| standard-cell area | 201.4 um2, a utilisation of 0.65% |
| wire length | 581 um after detailed routing (768 um in global routing) |
| flow time | 39 s on 8 cores |

These figures are from the flow's reports (6_report.json, 5_1_grt.json, 5_2_route.json) of `make block` in the work tree at commit 34c17d3. signoff's `routed` check passes DRC and LVS on this block in about 40 s. Timing, antennas and density of the block are not checked by signoff, and we have not checked them either.

## The keeper invariant

The keeper invariant is measured for every keeper cell (olka_c2_wk_1, olka_ac2_wk_1, olka_c2_cfb_1, olka_c2r_wk_1 and olka_c2sk_1 with four leaves on one olka_skfoot_4, its neighbours driven to the old state) on the extracted netlists, in 200 samples of mos_tt_mismatch at 25 C and 1.2, 0.9, 0.6 and 0.45 V, with 200 samples of mos_tt_stat beside it in `make report`. CI runs the mismatch run and its judge alone (`make invariant`). study/invariant.tcl splits each netlist so that the keeper branch and the stack branch at `x_` are forced and measured apart. A branch is every device reached through channels from `x_` without crossing `x_` or a port, and it is a keeper when one of its devices is gated by Z, wherever that device sits in the branch. Each keeper has a node of its own, and each condition takes the current of the keeper that holds the old state alone. The other keeper is biased and counted with the stacks, since it helps the write and leaks against the hold. For olka_c2_cfb_1 the keeper Ioff of a write is therefore the off current of the branch whose input devices are off. The sum of both keepers that was measured before is not a figure of the plan, and for olka_c2_cfb_1 it changes sign at 1.2 V, because the other branch leaks more than the opposing one conducts. The reset of olka_c2r_wk_1 is held released in every condition. study/judge.tcl decides each condition in both forms and fails on a miss that signoff/pending does not list under its own key, or on a listed row that no longer misses. study/second_opinion.tcl, in `make report`, compares the Monte Carlo with Pelgrom's law and with one operating point of the schematic. doc/keeper_report.md is written by `make report` from these runs and gives every margin. The global run is printed beside the mismatch run and never judged (row R24 of the design review).

In the run of `make report` named in the keeper report, with the feet chosen below, 153 of 160 conditions were met. Six misses belong to olka_c2sk_1 at 0.6 and 0.45 V, because its neighbours bypass the shared foot, and one to olka_c2_cfb_1 (the linear form of its pull-up hold at 0.45 V). All seven are listed in signoff/pending. The foot_short fault (feet of 0.26 um) gives four unlisted misses of olka_c2_wk_1 at 0.45 V and is caught in `signoff run`. `make mc1000` runs 1000 samples at tt and ss outside CI and judges them against rows of their own, `study:mc1000:CELL/PROCESS/VDD/SIDE/CONDITION/FORM`, so that a miss that only the larger run finds can be listed. It fails on an unlisted miss or a stale row, as `make invariant` does. Its run at commit 5d29bc6 (2026-12-24), on all five keeper cells, missed the same seven tt conditions as the 200-sample run and 17 conditions at ss, all at 0.6 or 0.45 V (olka_c2_wk_1 3, olka_ac2_wk_1 2, olka_c2sk_1 8, olka_c2_cfb_1 1, olka_c2r_wk_1 3). The writes of olka_c2sk_1 at tt miss because its neighbours bypass the shared foot (row R11), the writes at ss because the feet are sized at tt, and the linear holds because the keeper Ion less three sigma of a log-normal current is negative (row R5). All 24 are listed in signoff/pending.

## Foot length

Each foot is K * 0.13 um long at the minimum width of 0.15 um, and the keeper devices at `x_` stay minimum. `make feet` runs the invariant Monte Carlo above (200 samples of mos_tt_mismatch, seeds from 1, all four supplies) at every K from 1 to 20, on copies of the extracted netlists in which only the feet's `l` changes. A condition counts from the smallest K from which it is met at every larger K, and a cell's K is the largest of these. A condition that is not met at K = 20 is a miss at every K. It does not set K and stays listed. `tclsh study/feet.tcl choose` fails when a cell is drawn at another K than it chooses, and `make report` runs it on the full sweep. `make feet-window` runs the invariant only at each cell's window from its drawn K - 1 to 20, as a quicker check while a cell is drawn. Since a condition counts from the smallest K from which every larger K passes, the window chooses the larger of the full sweep's K and its own first K, so it fails exactly when the full sweep would choose another K. CI ran the window until the study left CI. On the build of CI's clean clone of commit 26fb883 (8 cores, 2026-12-23), `make feet-window` took 189 s and 19.4 core-minutes of user and system time, and `make feet` 251 s and 26.2 core-minutes, so the window costs 74% of the full sweep rather than the 14 of 22 core-minutes that the plan budgets (row R18 of the design review). The window is 26 of the sweep's 60 runs, and 16 of the 26 are the shared leaf's K = 5 to 20, four leaves in each deck.

| cell | chosen K | foot | set by | width |
|---|---|---|---|---|
| olka_c2_wk_1 | 18 | 2.34 um | pull-up write at 0.45 V, ln form (1.02) | 12 sites (9 at K = 10) |
| olka_ac2_wk_1 | 16 | 2.08 um | pull-up hold at 0.45 V, linear form (20.4) | 11 sites (9 at K = 10) |
| olka_skfoot_4 | 6 | 0.78 um | pull-up write of olka_c2sk_1 at 0.6 V, linear form (1.003) | 4 sites (5 at K = 10) |
| olka_c2r_wk_1 | 18 | 2.34 um | pull-up write at 0.45 V, ln form (1.01) | 13 sites (11 at K = 10) |

olka_c2_cfb_1 has no foot and is not swept. In the invariant it meets every write by a wide margin, because its opposing keeper branch is off, and it misses one condition, the linear form of the pull-up hold at 0.45 V (-682), where the keeper Ion less three sigma of a log-normal current is negative (row R5 of the design review). The ln form is met (583), and the miss is listed in signoff/pending.

For olka_c2sk_1 no K meets its six misses. Its pull-up write at 0.45 V reaches only 0.93 (linear) and 0.57 (ln) at K = 20, because the three neighbours held at the old state bypass the foot. The shared foot therefore takes the smallest K that meets everything else.

The choice rests on one draw of 200 samples, and the margins that set it move by more than the step between two K. ngspice draws the mismatch of the devices in netlist order, and before the study sorted the device lines (row R12 of the design review) the same seeds fell on other devices when the layout moved. With Magic's order the sweep chose K = 13 for olka_c2_wk_1 and 14, then 9, for olka_ac2_wk_1. With the sorted order it chooses 18 and 16. The linear hold margin at 0.45 V rests on the few samples with the weakest keeper, and the ln write margin at 0.45 V on the spread of the minimum keeper device.

The cost against K = 10, from the committed LEF and typical Liberty (delay at the second slew and load), is:

| cell | area | cell leakage | worst delay |
|---|---|---|---|
| olka_c2_wk_1 | 16.33 to 21.77 um2 (+33%) | 345.1 to 529.5 pW (+53%) | 0.1857 to 0.1918 ns (+3.3%) |
| olka_ac2_wk_1 | 16.33 to 19.96 um2 (+22%) | 344.6 to 483.2 pW (+40%) | 0.1672 to 0.1720 ns (+2.9%) |
| olka_c2sk_1 with its foot | foot 9.07 to 7.26 um2 (-20%) | 345.1 to 236.5 pW (-31%) | 0.1818 to 0.2445 ns (+34%) |

The shared leaf's K = 10 figures are of the leaf alone on one foot, and its chosen ones of its Liberty at the foot's rating, so its row mixes the foot's length with the neighbours. With one foot at K = 6 (lib/ at a0959b2) they were 250.8 pW and 0.1848 ns (+1.7%).

The feet cost leakage because their gates are always on and tunnel, so their leakage grows with their length. `make study` measures their gate current once on its own, with each foot's gate on its own source, and charges it at VDD. At typ the feet's gates take 407 of 510 to 551 pW of olka_c2_wk_1 (74 to 80%), 361 of 461 to 505 pW of olka_ac2_wk_1 (71 to 78%), and 128 of 203 to 273 pW of the shared leaf in its Liberty's surroundings (47 to 63%). As a second simulation, each foot alone at the cell's bias gives the same power within 2%. The keeper report, section "Foot length", gives the sweep tables, the cost per state and these figures per state.

## Leaves per foot

`make study` puts 1 to 8 extracted olka_c2sk_1 leaves on one extracted olka_skfoot_4 (study/leaves.tcl). At each count the leaf under test must meet every invariant condition while its neighbours hold the old state (200 samples of mos_tt_mismatch, both forms), and the leaf that switches last, after its neighbours have switched, may be at most 10% slower than one leaf alone (A last, 0.0966 ns, 23.4 fF). Leaves per foot is the largest count up to which every count passes both. In the run of the keeper report:

| supply | leaves per foot | by the invariant alone | by the last leaf's delay alone |
|---|---|---|---|
| 1.2 V | 8, the largest count run | 8 | 8 |
| 0.6 V | 2 | 2 | 8 |
| 0.45 V | none | none | 8 |

The foot is rated for four leaves, the figure at 1.2 V capped at four, and `make study` fails when tcl/cells.tcl gives another rating. At 0.6 and 0.45 V the figure is below four: a foot with four leaves misses the invariant conditions that signoff/pending lists for olka_c2sk_1. The last leaf's delay grows little (1.8% with four leaves and 4.4% with eight at 1.2 V), but the first leaf to switch, against neighbours that still hold the old state, falls 32% slower with four leaves than alone. A second opinion simulates the tree again at one leaf, at the figure and at one more, in decks built apart from the study's, and `make study` fails when a delay is more than 2% off or a write current more than 10% from the Monte Carlo median. The same run holds one leaf while its three neighbours switch into 0.3 pF at every corner: the holding `Z` moves at most 1.8% of VDD and `Q` peaks at 0.37 to 0.53 V. The keeper report (section "Leaves per foot") gives every margin, delay and energy against the count.

`make needs`, outside CI, asks what the leaf itself would need to meet every condition at 0.6 and 0.45 V with three neighbours holding (section "What the leaf would need" of the keeper report). With both keeper devices at 2.86 um it meets all 16 conditions, at twice the leakage (520 against 251 pW with its foot). Wider stacks give no answer up to 8 times the drawn width, because the pull-up hold at 0.45 V in linear form stays negative.

## Delay and energy against the kit

`make study` also runs study/transitions.tcl on the extracted netlists of every cell with logic, at tt 25 C with the slew and load of the Verilog models (0.0966 ns, 23.4 fF). One transient per cell and supply steps the inputs through every arrival order (A last, B last, both together) and every ignored edge. Each step waits 5 ns at 1.2 V (up to 200 ns at 0.45 V) before the next, so the earlier input of an arc has settled. Doubling the wait, with the same time step, moves no delay by more than 0.2% at any supply. The shared leaf runs twice, once with three neighbours on its olka_skfoot_4 holding the old state and once alone on one foot. The reference is the C-element of kit cells, `Z = nand2(nand2(A, B), o21ai(A, B, Z))` (study/kit_c2.spice), whose three cells `signoff extract` extracts from the kit's GDS like ours. The wires between the three cells are not modelled. Its area is the sum of the kit's LEF SIZEs, and for each of the three cells the SIZE equals the drawn boundary (189/4) in the kit's GDS (compared once with KLayout on 2026-12-23). For our cells tests/row.test holds the LEF SIZE and ORIGIN to the boundary of every built GDS.

These figures are from the run of `make report` named in the keeper report (section "Topologies side by side"), with the ratio to the kit-built row in parentheses:

| cell | area per C-element | worst delay at 1.2 V | energy per Z rise, less C V^2 | energy per Z fall | mean leakage |
|---|---|---|---|---|---|
| olka_c2_wk_1 | 21.8 um2 (0.92) | 0.199 ns (0.74) | 8.38 fJ (0.91) | 14.8 fJ (0.60) | 530 pW (1.87) |
| olka_c2_maj_1 | 18.1 um2 (0.77) | 0.217 ns (0.80) | 8.61 fJ (0.93) | 20.0 fJ (0.81) | 212 pW (0.75) |
| olka_ac2_wk_1 | 20.0 um2 (0.85) | 0.183 ns (0.68) | 8.42 fJ (0.91) | 13.5 fJ (0.55) | 483 pW (1.70) |
| olka_c2sk_1, four leaves on one foot | 14.5 um2 (0.62) | 0.252 ns (0.94) | 7.87 fJ (0.85) | 22.3 fJ (0.91) | 141 pW (0.50) |
| olka_c2sk_1, alone on one foot | 20.0 um2 (0.85) | 0.193 ns (0.72) | 7.07 fJ (0.77) | 13.8 fJ (0.56) | 251 pW (0.88) |
| kit_c2 (kit cells) | 23.6 um2 | 0.270 ns | 9.23 fJ | 24.6 fJ | 284 pW |

The worst order is both inputs together in every cell. The kit-built C-element falls in 0.26 to 0.27 ns and rises in 0.17 to 0.18 ns, so its fall sets its worst delay. With its three neighbours holding the old state, the shared leaf's fall is 30% slower than alone (row R11 of the design review). That is the setup its Liberty describes, which gives 0.245 ns for the A to Z fall at this slew and load. The area per C-element of the shared leaf divides the foot by its rating of four leaves, the measured figure at 1.2 V capped at four, which is above the figure at 0.6 and 0.45 V (section "Leaves per foot" above). The leakage of our other cells is the Liberty's, which includes the feet's gate current. The shared leaf alone is simulated on one foot as its Liberty is, but without the neighbours. For the shared leaf with neighbours it is the Liberty's (which holds one foot) less three quarters of olka_skfoot_4's, an estimate that no simulation checks. `tclsh study/transitions.tcl check` fails `make study` when a delay of a cell in the setup that its Liberty describes (alone, and the shared leaf with its neighbours) is more than 2% from its Liberty arc, when its energy less C V^2 is more than 5% from the Liberty's internal_power, or when the energy of a Z rise at 64.8 fF less that at 23.4 fF is more than 5% from (C2 - C1) V^2. In that run the worst were -1.00%, -1.83% and +1.03%. The shared leaf with its neighbours was within +0.11% in delay and -1.00% in energy.

## Lowest supply

`make study` also searches the lowest supply at which each cell still writes and holds (study/supply.tcl), on the extracted netlists in 200 samples of mos_tt_mismatch with the invariant's seeds, so that a sample is the same silicon in both studies. A write is judged at 25 C and a hold at 125 C, both as DC operating points. Each operating point starts from the old state: a DC sweep holds the state node at its old level through 1 ohm and then lets it go at 1e15 ohm, which is what a `.nodeset` does but needs no reset of ngspice for each supply. Gmin and source stepping are off there, because they start again from 0 V and forget the old state. A point that does not converge in that one step (2380 points of samples and supplies in the run below, most of them on the shared leaf with its neighbours) is let go again a decade at a time from 1 S to 1e-15 S, each decade solved from the one before. We tried running such points again from a `.nodeset` instead: ngspice then fell back to gmin stepping, which starts from 0 V, and seed 56 of the shared leaf lost its hold at 0.37 V, 125 C, although it holds there when let go a decade at a time and holds at 0.32 and 0.42 V. A write applies each input vector that forces the new state and is met when `x_` ends within 10% of VDD from its new rail. A hold applies each input vector that holds and is met when `x_` stays within 10% of its rail. The kit-built C-element has no `x_`, so its node `keep`, the output of its o21ai, is judged instead. It is the inverse of `Z` in every state.

The verdict is not monotone in VDD (row R19 of the design review), so the search scans down from 1.32 V in 50 mV steps to 0.12 V and then 0.10 V, stops at the first supply at which any sample fails, and bisects between that supply and the one above it to 2.4 mV. The figure is the lowest supply from which every sample passes at every supply up to 1.32 V. The bisection runs only the samples that failed at the lower end of the bracket. A failing band narrower than 50 mV can be missed. A cell that fails at 1.32 V reads "above 1.32 V" and one that passes down to 0.10 V "below 0.10 V". The nominal figure is the same search on mos_tt. As a second opinion, a sweep in 1 mV steps over the last bracket, on the worst sample, each point drawn again from its seed and let go a decade at a time, must fail at the bracket's foot and pass at its top, or `make study` fails.

These figures are from the run of `make study` at commit 3a4e352 (2026-12-23), which the keeper report repeats in its section "Lowest supply":

| cell | lowest write supply, 200 samples | worst seed | nominal | lowest hold supply, 200 samples | worst seed | nominal |
|---|---|---|---|---|---|---|
| olka_c2_wk_1 | 0.398 V | 54 | below 0.10 V | 0.237 V | 54 | 0.162 V |
| olka_c2_maj_1 | 0.116 V | 39 | below 0.10 V | 0.206 V | 91 | 0.179 V |
| olka_c2sk_1, alone on one foot | 0.397 V | 46 | below 0.10 V | 0.236 V | 128 | 0.159 V |
| olka_c2sk_1, 3 neighbours holding | 0.415 V | 46 | below 0.10 V | 0.236 V | 128 | 0.161 V |
| olka_ac2_wk_1 | 0.336 V | 54 | 0.105 V | 0.236 V | 91 | 0.162 V |
| kit_c2 (kit cells) | 0.122 V | 164 | 0.104 V | 0.176 V | 113 | 0.154 V |

The worst delay of the delay study is in the keeper report beside these figures and judges nothing. Every keeper cell writes in every sample only from 0.34 to 0.42 V, although its nominal write still works below 0.10 V. The worst sample's pull-up write (`x_` up, from Z = 1) loses to its keeper, as the invariant's pull-up write margins at 0.45 V (1.02 in ln form for olka_c2_wk_1) suggest. The majority gate and the kit-built C-element have no keeper to overcome and write down to 0.12 V. With three neighbours holding, the shared leaf needs 18 mV more than alone, because the neighbours bypass the foot (row R11). At 125 C every cell of ours holds down to 0.21 to 0.24 V and the kit-built C-element to 0.18 V. The non-monotone verdict is real in this run: 8 samples of olka_c2_wk_1 fail their write somewhere in the scan and pass again at 0.10 V (seed 26 fails at every supply of the scan from 0.32 down to 0.17 V, and passes at 0.37 V and again at 0.12 and 0.10 V), and the shared leaf has 6 such samples alone and 7 with its neighbours. In all 20 bracketed searches the 1 mV sweep agreed with the search. The first version of the search (commit ecfe383), which left gmin stepping on in its one-step decks, gave the same 24 figures.

`make mc1000` runs the invariant and these searches with 1000 samples at tt and at ss (the write at 25 C and the hold at 125 C in both). Its run at commit 5d29bc6 (2026-12-24, 42 minutes on 8 cores and 258 core-minutes, with a run of `make report` sharing the cores for 18 of them) gave:

| cell | write, tt | write, ss | hold, tt | hold, ss |
|---|---|---|---|---|
| olka_c2_wk_1 | 0.398 V | 0.465 V | 0.240 V | 0.253 V |
| olka_c2_maj_1 | 0.119 V | 0.116 V | 0.209 V | 0.204 V |
| olka_c2sk_1, alone on one foot | 0.436 V | 0.498 V | 0.240 V | 0.259 V |
| olka_c2sk_1, 3 neighbours holding | 0.514 V | 0.550 V | 0.240 V | 0.259 V |
| olka_ac2_wk_1 | 0.336 V | 0.407 V | 0.236 V | 0.245 V |
| olka_c2_cfb_1 | 0.114 V | 0.116 V | 0.251 V | 0.273 V |
| olka_c2r_wk_1 | 0.411 V | 0.483 V | 0.259 V | 0.276 V |
| kit_c2 (kit cells) | 0.126 V | 0.129 V | 0.181 V | 0.184 V |

With 1000 samples the shared leaf with its neighbours writes only from 0.514 V at tt and 0.550 V at ss (seed 812), and olka_c2r_wk_1 from 0.483 V at ss (seed 768), above the invariant's lowest supply of 0.45 V but below the 0.6 V that the plan's rule for the winner asks.

## The keeper report and CI

The keeper study is a research run. Its inputs change only when a cell or the study's code changes, and every seed is fixed, so the same inputs give the same figures. CI therefore does not run it. `make report` runs every study run afresh with all of its checks and writes doc/keeper_report.md only when every one of them passes. A failed check leaves the committed report as it was.

| check | runs in |
|---|---|
| invariant, 200 samples of mos_tt_mismatch at four supplies, and its judge against signoff/pending | CI (`make invariant`) and `make report` |
| the global run (mos_tt_stat), printed beside it and never judged | `make report` |
| Pelgrom and schematic second opinions of the invariant | `make report` |
| the feet's gate leakage, and its totals against the Liberty | `make report` |
| delay per order and energy against the Liberty (`transitions.tcl check`) | `make report` |
| leaves per foot, its second opinion and the foot's rating (`leaves.tcl check`) | `make report` |
| lowest supplies and their 1 mV second opinion (`supply.tcl check`) | `make report` |
| the full foot sweep and its choice of the drawn K (`feet.tcl choose`) | `make report` |
| what the shared leaf would need | `make report` |
| the report's inputs and margins against the build (`make report-check`) | CI |

The report opens with a table of its inputs: the SHA-256 of every file that `make report` depends on in the Makefile and that the study does not build itself. These are the extracted netlists of our cells and of the kit cells of the reference row, the schematic of olka_c2_wk_1 (the second opinion simulates it), the committed LEF and typical Liberty, the kit's MOS models, Liberty and LEF, and the study's code. A built file other than an extracted netlist is followed to its sources, because xschem writes the folder of the schematic into its netlist. The row `make -n report` hashes the study's own commands as make prints them with one job, so that a changed option of a study run is caught but the core count and the rules of the views are not. tcl/inputs.tcl finds the files by walking make's database (`make -pn report`) from `report`, so a file added to a study rule joins the table without a list to keep. The head also gives the commit the run started from, its date and its wall time, and `make report` fails when an input changed after the run started.

`make report-check` runs in CI after the invariant. It recomputes every hash from the build and the work tree, fails on any difference, names each input that changed, is gone, was added or was dropped, and ends with the command that renews the report. It also holds every margin of CI's own invariant run to the report's section "Keeper invariant", to the digits that the report prints. A landing that changes a cell's layout or schematic, the committed LEF or typical Liberty, or any study code therefore also commits a report renewed with `make report`. A view that needs a study figure, such as a datasheet's lowest supply, must read it from the committed report, so that CI never runs the study (row R25 of the design review, held by tests/current.test).

The table does not cover signoff/pending, whose reasons the report quotes for its listed misses (CI's judge holds the misses themselves to the list), nor the kit's compiled device models or the tools.

## Building and testing

    make            every view: netlists, layouts, LEF, extraction, Liberty at three corners, Verilog
    make block      the routed block in build/blocks/olka_trees (needs FLOW_HOME)
    make invariant  the keeper invariant, 200 samples of mos_tt_mismatch at four supplies, judged against signoff/pending
    make study      the invariant with the global run beside it, its second opinions, the feet's gate leakage, the
                    delay per arrival order and energy per transition of every cell beside the kit-built C-element,
                    leaves per foot and the lowest write and hold supply, each with its checks
    make feet       the foot-length sweep, K = 1 to 20, and the check of the drawn K against its choice
    make feet-window  the same check on each cell's window from its drawn K - 1, outside CI
    make needs      what the shared leaf would need at 0.6 and 0.45 V
    make report     study, feet and needs afresh, then doc/keeper_report.md with its table of inputs
    make report-check   the committed report against this build: every input's hash and the invariant margins
    make mc1000     the invariant and the supply search with 1000 samples at tt and ss, outside CI
    make grid       every Liberty table against ngspice at the centre of every grid cell, at three corners
    make signoff-models   the sign-off of kind "models", which compares the Liberty between grid points too
    make test       what CI runs: the views, the block, the invariant, the report check, the unit tests and both
                    sign-offs, each stage timed

`make unit` runs tests/all.tcl, which runs each tests/*.test in its own tclsh and totals the cases. A case that fails, and a case that tcltest skips because a tool or constraint is missing, counts as failed and is named, unless signoff/pending lists it as `test:misses:FILE/CASE`. A file that stops before its summary, or whose summary does not match the cases it names, counts as one failure.

On a clean clone of commit ef39b0a with an empty HOME (2026-12-24), `.ci/run` took 518 s on 8 cores (48.7 core-minutes of user time) and 1457 s under `taskset -c 0,1`. At commit 1c858c4, before olka_c2_cfb_1 and olka_c2r_wk_1, the same runs took 448 s and 964 s. The two cells and the reset's constraint decks added 455 s to the views stage on two cores. Before the study left CI, commit f21141c took 2350 s on two cores, 1006 s of it in the study stage.

| stage | 8 cores | 2 cores | 2 cores at 1c858c4 |
|---|---|---|---|
| views | 323 s | 1156 s | 700 s |
| block | 36 s | 37 s | 37 s |
| invariant | 16 s | 47 s | 35 s |
| report check | 3 s | 2 s | 2 s |
| unit | 81 s | 75 s | 67 s |
| signoff | 49 s | 99 s | 94 s |
| models | 10 s | 42 s | 29 s |

`make report` took 902 s on 8 cores (95 core-minutes of user time) in the run that wrote the committed report, after the views were built. Before olka_c2_cfb_1 and olka_c2r_wk_1 it took 773 s.

`make commit-views` copies the built LEF, Liberty and Verilog over the committed ones in lef/, lib/ and verilog/. signoff compares the two in its `rebuilt` check.

| view | generator | committed |
|---|---|---|
| build/spice/CELL.spice | xschem from cells/CELL/CELL.sch | no |
| build/gds/CELL.gds, build/lef/CELL.lef | Magic from cells/CELL/layout.tcl | lef/CELL.lef |
| build/extracted/CELL.spice | `signoff extract signoff/olka.toml CELL` | no |
| build/lib/*.lib | tclsh bench/characterise.tcl, on the extracted netlists | lib/olka_typ_1p20V_25C.lib, lib/olka_slow_1p08V_125C.lib, lib/olka_fast_1p32V_m40C.lib |
| build/verilog/CELL.v | tclsh bench/verilog.tcl, from the typical Liberty | verilog/CELL.v |

The Liberty corners are the kit's: typ (tt, 1.20 V, 25 C), slow (ss, 1.08 V, 125 C) and fast (ff, 1.32 V, -40 C).

Every table has 10 slews by 9 loads. They are the kit's drive-1 grid of 7 slews (0.0186 to 2.5074 ns) by 7 loads (0.001 to 0.3 pF), so that our tables meet the kit's at its points, plus the slews 0.952, 1.678 and 2.093 ns and the loads 0.006 and 0.012 pF. On the kit's grid alone our tables were up to 19% (15 ps) off between points, always faster than ngspice (row R20 of the design review). With a slow input the delay of our cells bends with slew above 0.64 ns, and below 23.4 fF it is concave in load. The added points bring every table within signoff's bound between points, 5% or 2 ps, at every corner. The values at the kit's points did not change. The Verilog delays stay at the kit's second slew and load (0.0966 ns, 0.0234 pF), which bench/verilog.tcl finds by value. Before the reset cell, characterising one corner alone took 34 to 39 s on 8 cores (4.2 to 4.6 core-minutes), and the whole `make -j8 views` took 7.7 core-minutes on the kit's grid and 13.5 on this one, in two runs in the work tree on 2026-12-23. With olka_c2_cfb_1, olka_c2r_wk_1 and the reset's constraint decks, `make -j8 views` took 322 s and 41.2 core-minutes in the work tree at commit 34c17d3. The two race decks of a corner take about 33 s each on one core, the longest single runs of the characteriser.

Two runs compare the tables with ngspice between grid points. signoff/olka_models.toml is a sign-off configuration of kind "models" on the same extracted netlists, and CI runs it beside the library's. Its `arcs` check compares every table at one grid point and at one centre between grid points (90 centres in all). The locked limits set kind "cells", so this file repeats their kit and corners, and tests/models.test holds the two equal. Both configurations include signoff/olka_library.toml, which lists the cells, the leaf's fixture and the foot benches. In CI's run on a clean clone of commit 59cd708 (2026-12-23) every centre was within the bound. The worst, as a share of the bound, were:

| corner | worst delay | worst slew |
|---|---|---|
| typ | -0.9%, -3.0 ps (olka_c2sk_1, A to Z rising, 0.485 ns, 51.9 fF) | -1.5%, -1.0 ps (olka_c2sk_1, B to Z falling, 1.886 ns, 3.5 fF) |
| slow | -0.8%, -3.8 ps (olka_c2sk_1, B to Z rising, 2.300 ns, 3.5 fF) | -1.2%, -1.3 ps (olka_c2sk_1, B to Z rising, 2.300 ns, 3.5 fF) |
| fast | -1.4%, -3.0 ps (olka_c2_wk_1, B to Z falling, 0.485 ns, 51.9 fF) | -0.4%, -2.8 ps (olka_c2_wk_1, A to Z rising, 0.796 ns, 240 fF) |

`make grid` runs bench/grid.tcl, which simulates every delay and slew table at the centre of every grid cell (72 centres of each of the 30 tables, per corner) with our own arc decks and compares the bilinear interpolation of the table with ngspice. It takes 26 to 35 s a corner on 8 cores, so it stays out of CI. Its run on this grid (2026-12-23) found every centre within the bound. The worst, as a share of the bound, were:

| corner | worst delay | worst slew | share of the bound |
|---|---|---|---|
| typ | -2.2%, -4.3 ps (olka_c2sk_1, A to Z rising, 0.485 ns, 3.5 fF) | -1.3%, -1.0 ps (olka_c2sk_1, B to Z rising, 1.886 ns, 3.5 fF) | 0.44 |
| slow | -1.8%, -4.7 ps (olka_ac2_wk_1, A to Z falling, 0.485 ns, 3.5 fF) | +1.6%, +0.9 ps (olka_c2sk_1, A to Z falling, 0.252 ns, 3.5 fF) | 0.35 |
| fast | -4.3%, -1.5 ps (olka_c2sk_1, B to Z rising, 2.300 ns, 3.5 fF) | +3.4%, +0.6 ps (olka_ac2_wk_1, A to Z falling, 0.058 ns, 3.5 fF) | 0.75 |

The same study on the committed 7 x 7 Liberty found 6 centres beyond the bound at typ, none at slow and 22 at fast. As a second simulation, the ngspice figures of bench/grid.tcl were compared once with signoff's at the 90 centres that the models run chose: they agreed within -1.1% to +0.7% (run once on 2026-12-23, in the work tree, on the views of this grid).

## Sign-off

The project needs `signoff`, the machine's sign-off command, and `signoff run signoff/olka.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the one list of what is not met yet, including the cells, blocks, faults and study figures of the plan that are not built yet. CI prints it.

CI also runs `signoff run signoff/olka_models.toml`, the configuration of kind "models" described under "Building and testing", which must end in SIGNOFF PASS as well. In kind "models" a missed delay or slew cannot be pending.

signoff/olka.limits.toml and the locked pending list are copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .`.

## Packages

| package | source | used for |
|---|---|---|
| tcl 8.6, tcllib (tcltest) | Debian | bench scripts, characteriser, tests |
| make, patch, git | Debian | build, planted faults, the report's commit |
| iverilog | Debian | the tests that run the Verilog models |
| coreutils (sha256sum) | Debian | the hashes of the report's inputs |
| Magic, Netgen, KLayout (with its Python module), xschem, ngspice, signoff | the machine's tool image | layout, LVS, DRC, schematics, simulation, sign-off |
| OpenROAD, Yosys, OpenROAD flow scripts ($FLOW_HOME) | the machine's tool image | the routed block |

No package stands in for one that is not served.
