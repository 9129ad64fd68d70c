# Stand-ins for the shared-foot cases

The shared leaf olka_c2sk_1 and its foot olka_skfoot_4 are not drawn yet, so we checked the two cases of issue 6 on stand-in circuits at schematic level, with the kit's models and no parasitics. The leaf is olka_c2_wk_1 without its feet. Its minimum keeper NMOS has its source on `Q` and the keeper PMOS on `P`. One foot (0.15 um wide long devices, gates tied on) carries four leaves.

| subcircuit | ports | what it is |
|---|---|---|
| sk_leaf | A B P Q Z VDD VSS | the leaf, keeper gates on `Z` as planned |
| sk_leaf_inv | A B P Q Z VDD VSS | the same leaf with the keeper gates on a minimum inverter from `x_` (NMOS 0.15, PMOS 0.30 um) |
| sk_foot | P Q VDD VSS | long PMOS VDD to `P` and long NMOS `Q` to VSS, length `lf` (1.30 um, or 0.26 um for foot_short) |

The decks are meant to be run through the runner, which points `.lib` at the kit, sets the temperature, the `.param` values and the sample count, and gives every ngspice its own folder and one thread:

```
tclsh study/standin/run.tcl -out /tmp/rev/final
```

It runs at most three ngspice processes at a time and prints one line per run (also written to summary.txt in the output folder). A run that exits badly, reports an error or leaves a figure unparsed counts as failed, and the runner then exits 1. Every figure below comes from that command (204 runs, 0 failed, about 7 minutes with three workers). Run names such as `disturb_fast_s0_3p_f0` are those of the summary.

## Holding leaf beside three switching leaves

disturb.spice starts with all four leaves holding `Z` high. The fourth leaf then gets A = 1, B = 0 and must hold, and at 2 ns the other three get A = B = 0 with a 0.1 ns edge and drive a load on their `Z`. The holding leaf drives 1 fF, the smallest load of the kit's drive-1 grid, because a light load lets its `Z` follow fastest. The mirror (`s0`) starts with every `Z` low, and three leaves go to A = B = 1 while the fourth holds A = 0, B = 1. We record the extreme of the foot node, of the holding leaf's `x_` and of its `Z` after 1.9 ns. "Z move" is the largest departure of the holding `Z` from its rail in percent of VDD. A flip would be a move past 50%.

| corner | load | Q peak (V) | holding x_ peak (V) | Z move | Z move, sk_leaf_inv | P trough (V) | holding x_ trough (V) | Z move | Z move, sk_leaf_inv |
|---|---|---|---|---|---|---|---|---|---|
| typ 1.20 V | 0.3 pF | 0.465 | 0.432 | 0.6% | 0.3% | 0.770 | 0.812 | 0.2% | 0.1% |
| typ 1.20 V | 1 pF | 0.497 | 0.479 | 1.5% | 0.3% | 0.706 | 0.730 | 1.2% | 0.1% |
| slow 1.08 V | 0.3 pF | 0.387 | 0.358 | 0.5% | 0.3% | 0.738 | 0.776 | 0.2% | 0.1% |
| slow 1.08 V | 1 pF | 0.416 | 0.400 | 0.6% | 0.3% | 0.680 | 0.701 | 0.4% | 0.1% |
| fast 1.32 V | 0.3 pF | 0.559 | 0.518 | 1.8% | 0.3% | 0.782 | 0.833 | 1.3% | 0.1% |
| fast 1.32 V | 1 pF | 0.597 | 0.572 | 4.2% | 0.3% | 0.707 | 0.741 | 5.6% | 0.1% |
| fast 1.32 V | 3 pF | 0.621 | 0.604 | 7.2% | 0.4% | 0.658 | 0.702 | 14.1% | 0.1% |
| fast 1.32 V | 10 pF | 0.637 | 0.623 | 10.9% | 0.4% | 0.626 | 0.693 | 20.5% | 0.1% |

At typ, 3 pF and 10 pF move the holding `Z` by 2.6% and 3.7% (`Q` side) and 3.3% and 6.7% (`P` side). At tt with 0.3 pF and supplies of 0.9, 0.6 and 0.45 V no move exceeds 1.0%. The peak of `Q` is set by the balance of the keepers against the foot, so it grows only slowly with load. A heavier load mainly stretches the time for which the keepers fight (0.54 ns at fast with 0.3 pF, 15 ns with 10 pF, from the inputs to the switching `Z` at 50%).

The disturbance is real, but within the drive-1 load range (up to 0.3 pF) the holding `Z` moves at most 1.8% and never flips, and `Q` peaks at 0.39 to 0.56 V rather than the 0.65 V of the square-law estimate. We therefore found the case wrong as a fault of the rated leaf. The fast corner with the `P` side is the worst, and its holding `Z` first passes a 10% move between 1 pF and 3 pF. Driving the keeper gates from an internal inverter keeps every move at or below 0.4% at every corner and load.

Note that the holding leaf's `x_` moves by 28 to 39% of VDD at 0.3 pF while its `Z` stays put. A check that bounds `x_` within 10% of its rail must therefore judge settled states only, and the transient must be judged on `Z`.

## Writes against a shared foot

write.spice judges a write as the plan does. All leaves start from a `.nodeset` at the old state, the fourth leaf gets the write inputs, and the operating point must be the new state. The neighbours are set in one of five ways:

| setting | neighbours |
|---|---|
| alone | on their own floating `P` and `Q`, so the target has the foot to itself |
| driven | inputs at the old state (A = B = 1 for a write up), which holds their `x_` at the rail |
| same | the target's write inputs |
| hold | a hold pattern (A = 1, B = 0 for a write up) |
| open | inputs behind 1e15 ohm |

At tt without mismatch, every one of the 80 runs (1.2, 0.9, 0.6 and 0.45 V, both feet, both directions, all five settings) is written. Only `write_0.26u_s1_1.2_open` needed ngspice's true gmin stepping to converge.

With the kit's mismatch section (mos_tt_mismatch, samples 1 to 200, same seeds in every setting so that sample N is the same silicon), the `mcwrite_` runs give:

| foot | write | supply | alone | driven | same |
|---|---|---|---|---|---|
| 1.30 um | up | 0.6 V | 0 of 200 not written | 0 | 0 |
| 1.30 um | up | 0.45 V | 0 | 1 (sample 51) | 0 |
| 1.30 um | down | 0.6 and 0.45 V | 0 | 0 | 0 |
| 0.26 um | up | 0.6 V | 0 | 0 | 0 |
| 0.26 um | up | 0.45 V | 1 (sample 20) | 4 (samples 20, 51, 64, 147) | 0 |
| 0.26 um | down | 0.6 and 0.45 V | 0 | 0 | 0 |

keeper.spice measures the invariant's currents with the same mismatch: keeper Ioff with `x_` forced to VDD/2 and `Z` at its held level, and the writing stack's Ion on its own copy at VDD/2. The neighbours are absent (`n0`), three leaves driven to the old state (`n1`), or three keepers biased like the target's (`n2`). Each entry is the write condition (stack Ion - 3 sigma) / (keeper Ioff + 3 sigma), as written and on ln I. The condition is met above 1 in both forms. The last column is the keeper Ioff with driven neighbours over that of a leaf alone.

| foot | write | supply | alone | driven | alike | Ioff driven / alone |
|---|---|---|---|---|---|---|
| 1.30 um | up | 1.2 V | 7.02 / 6.99 | 1.40 / 1.38 | 16.28 / 14.26 | 4.8 |
| 1.30 um | up | 0.9 V | 5.62 / 5.55 | 1.23 / 1.20 | 10.72 / 8.06 | 4.2 |
| 1.30 um | up | 0.6 V | 2.86 / 2.63 | 1.05 / 0.90 | 4.62 / 2.70 | 2.4 |
| 1.30 um | up | 0.45 V | 1.18 / 0.81 | 0.82 / 0.53 | 1.74 / 0.90 | 1.3 |
| 1.30 um | down | 1.2 V | 32.59 / 32.59 | 3.92 / 3.91 | 86.18 / 79.61 | 7.9 |
| 1.30 um | down | 0.9 V | 24.33 / 24.46 | 2.93 / 2.91 | 53.52 / 44.97 | 7.5 |
| 1.30 um | down | 0.6 V | 9.19 / 9.71 | 1.40 / 1.39 | 17.73 / 14.25 | 5.4 |
| 1.30 um | down | 0.45 V | 1.96 / 2.70 | 0.51 / 0.61 | 3.71 / 3.94 | 3.0 |
| 0.26 um | up | 1.2 V | 2.49 / 2.47 | 1.33 / 1.32 | 5.75 / 5.34 | 1.8 |
| 0.26 um | up | 0.9 V | 2.12 / 2.08 | 1.15 / 1.11 | 4.24 / 3.60 | 1.8 |
| 0.26 um | up | 0.6 V | 1.40 / 1.22 | 0.92 / 0.77 | 2.29 / 1.49 | 1.4 |
| 0.26 um | up | 0.45 V | 0.82 / 0.52 | 0.69 / 0.42 | 1.16 / 0.60 | 1.1 |
| 0.26 um | down | 1.2 V | 9.12 / 9.12 | 3.76 / 3.74 | 22.76 / 21.77 | 2.3 |
| 0.26 um | down | 0.9 V | 7.06 / 7.07 | 2.80 / 2.77 | 15.87 / 14.46 | 2.4 |
| 0.26 um | down | 0.6 V | 3.14 / 3.26 | 1.31 / 1.30 | 6.14 / 5.20 | 2.1 |
| 0.26 um | down | 0.45 V | 0.91 / 1.18 | 0.47 / 0.56 | 1.66 / 1.74 | 1.7 |

The "alone" column of the write up agrees to within 4% with the pull-up write ratios for K = 10 and K = 2 in finding R3 of the design review, which gives us some trust in the stand-in.

Driven neighbours bypass the long foot through their own keepers. At 1.2 V the keeper Ioff rises 4.8 times (write up) and 7.9 times (write down). Near threshold the minimum keeper device itself sets most of the current, so the rise shrinks to 1.3 and 3.0 times at 0.45 V, which is far less than the channel-length estimate of the issue (0.17 against 1.43 um) suggests. Even so, the write up now misses from 0.6 V down and the write down misses at 0.45 V, where a leaf alone met both forms. One Monte Carlo sample is no longer written at 0.45 V. With the neighbours biased like the target, the foot current is split and every figure looks better than for a leaf alone. We therefore found this case to hold. Note also that with driven neighbours the 1.30 um and 0.26 um feet come out close (for example 1.40 against 1.33 at 1.2 V), so foot_short is even harder to tell apart on a shared foot.

## Not run

Nothing here is extracted, and the leaf's own output load was not varied in the write runs. The transient was run without mismatch. The keeper gate inverter of sk_leaf_inv has minimum devices and was not sized, and its effect on area, delay and the write currents was not measured.
