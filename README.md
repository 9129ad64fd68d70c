# OLKA

OLKA is a small library of state-holding cells for the IHP SG13G2 PDK, built to pick the keeper for our completion-detection trees. Each cell is a C-element with an internal state node `x_` and a buffered output `Z = not x_`. The rival keeper topologies are drawn as row cells that abut and route with the kit's sg13g2_stdcell, extracted, characterised at the kit's three corners, and compared after extraction.

## Cells

| cell | topology | ports | width | Z rises when | Z falls when |
|---|---|---|---|---|---|
| olka_c2_wk_1 | weak feedback, split keeper, private feet (K = 10) | A B Z VDD VSS | 9 sites, 4.32 um | A and B | not A and not B |
| olka_c2_maj_1 | Martin's keeperless majority gate | A B Z VDD VSS | 10 sites, 4.80 um | A and B | not A and not B |

For comparison, the C-element built from kit cells (nand2_1, nand2_1, o21ai_1) is 6.24 um (13 sites) wide.

The main stacks and the output inverter of both cells use the drive of sg13g2_inv_1: NMOS 0.74 um, PMOS 1.12 um, L = 0.13 um. The PMOS stack writes against the NMOS keeper foot, so it gets the full 1.12 um although it has two devices in series.

**olka_c2_wk_1.** The keeper is an inverter from Z back to `x_`, split as in the shared-staticizer paper (figure 2b): a minimum device (0.15 x 0.13 um) gated by Z sits at `x_`, and below it a long foot (0.15 x 1.30 um, K = 10) with its gate tied on. In the layout the main stacks fill the left half of the cell. The keeper runs as a 0.15 um strip along the outer edge of each band, so the 1.30 um feet lie along x, and the freed middle of the cell carries the foot gate ties and the x_ and Z wires.

**olka_c2_maj_1.** The pull-down is factored as `A&B | Z&(A|B)`, that is MNA1-MNB1 in series beside MNZ in series with MNA2 parallel to MNB2, and the pull-up is its mirror. This factoring keeps at most two devices in series with five devices a side, and every device is sized as a gate. Its diffusion is cut into three pieces (x_ A1 n1 B1 VSS, then n2 B2 VSS A2 n2 Z x_, then the inverter) so that B1 and B2 join by a poly bar and the Z gate reaches its contact under the x_ strap. The cell uses Metal1 only.

## Planned cells

The other cells of the plan (olka_c2sk_1 with olka_skfoot_4, olka_ac2_wk_1, olka_c2_cfb_1, olka_c2r_wk_1, olka_c3_maj_1 and the drive-2 of the keeper study's winner) are listed in signoff/pending until they are drawn. Two rules for the shared-foot leaf come from stand-in runs of a second review (study/standin, rows R10 and R11 of doc/design_review.rst):

- The write currents, lowest write supply and Liberty delays of olka_c2sk_1 are measured with four leaves on one olka_skfoot_4 and the three neighbours driven to the old state. Neighbours that hold the old state tie `Q` (or `P`) to the rail through their own keepers and bypass the long foot, so one leaf alone on the foot makes the write look easier than it is. Leaves per foot is judged at 0.45 V as well as at 1.2 and 0.6 V.
- ctree8_sk gets a transient row at every corner in which three leaves switch into the largest load while the fourth holds, for both polarities, judged on `Z`. The hold row's bound of `x_` within 10% of its rail applies to settled states only, because the holding leaf's `x_` moved 28 to 39% of VDD during this transient while its `Z` stayed put. In the stand-in runs the holding `Z` moved at most 1.8% at 0.3 pF, so the keeper gates stay on `Z`; an inverter inside the leaf driving them is the remedy if the drawn cells show less margin.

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

## Building and testing

    make            every view: netlists, layouts, LEF, extraction, Liberty at three corners, Verilog
    make test       what CI runs: the views, the unit tests and signoff, each stage timed

`make commit-views` copies the built LEF, Liberty and Verilog over the committed ones in lef/, lib/ and verilog/. signoff compares the two in its `rebuilt` check.

| view | generator | committed |
|---|---|---|
| build/spice/CELL.spice | xschem from cells/CELL/CELL.sch | no |
| build/gds/CELL.gds, build/lef/CELL.lef | Magic from cells/CELL/layout.tcl | lef/CELL.lef |
| build/extracted/CELL.spice | `signoff extract signoff/olka.toml CELL` | no |
| build/lib/*.lib | tclsh bench/characterise.tcl, on the extracted netlists | lib/olka_typ_1p20V_25C.lib, lib/olka_slow_1p08V_125C.lib, lib/olka_fast_1p32V_m40C.lib |
| build/verilog/CELL.v | tclsh bench/verilog.tcl, from the typical Liberty | verilog/CELL.v |

The Liberty corners are the kit's: typ (tt, 1.20 V, 25 C), slow (ss, 1.08 V, 125 C) and fast (ff, 1.32 V, -40 C).

## Sign-off

The project needs `signoff`, the machine's sign-off command, and `signoff run signoff/olka.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the one list of what is not met yet, including the cells, blocks, faults and study figures of the plan that are not built yet. CI prints it.

signoff/olka.limits.toml and the locked pending list are copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .`.

## Packages

| package | source | used for |
|---|---|---|
| tcl 8.6, tcllib (tcltest) | Debian | bench scripts, characteriser, tests |
| make, patch, git | Debian | build, planted faults |
| Magic, Netgen, KLayout (with its Python module), xschem, ngspice, signoff | the machine's tool image | layout, LVS, DRC, schematics, simulation, sign-off |

No package stands in for one that is not served.
