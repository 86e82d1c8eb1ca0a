# Latch-up and wide-metal checks of the project's own

`scripts/layout_rules.py` measures two of the kit's layout rules on drawn blocks, in addition to the kit's DRC deck. It reads each GDS file, flattens the top cell that you name after it, and prints its figures as `name = number` lines. Progress and every violation found, with its location, go to stderr.

```
python3 scripts/layout_rules.py build/layout/poiram_ramp.gds poiram_ramp build/layout/poiram_sh.gds poiram_sh
```

With more than one block, each block's figures are printed with its cell name in front (`poiram_sh_lu_b_violations`), and the figures without a prefix cover every block: the violations add up, `lu_b_worst_um` is the largest of the blocks, and `lu_b_nplus_areas` and `lu_b_ties` are the fewest that any block has, so that a block with nothing to check shows as 0. CI runs it on every drawn block.

| figure | meaning |
|---|---|
| `lu_b_violations` | N+ areas outside NWell with some part farther than 20 um from a substrate tie |
| `lu_b_worst_um` | largest distance from any point of N+ outside NWell to its nearest tie |
| `lu_b_nplus_areas`, `lu_b_ties` | merged N+ areas outside NWell and merged ties found |
| `m1_e_violations` to `tm2_br_violations` | pairs of lines that break each wide-metal rule |
| `wide_metal_violations` | the sum over the wide-metal rules |

The script exits with an error, and prints no figure, when the file is missing or can't be read, when the cell is absent, or when the cell holds no Activ and no metal at all. A layout without N+ outside NWell has nothing to check for LU.b. The script then prints `lu_b_violations = 0` with a comment line saying so, and no worst distance. N+ with no tie at all fails every N+ area, and no worst distance is printed.

## Rules

The layers are formed as the kit's DRC deck forms them. PWell is the cell's extent less PWell.block (46/21), NWell (31/0) and the edge of DigiSub (60/0). N+ active is Activ (1/0) less pSD (14/0) and nSD.block (7/21). A substrate tie is Activ and pSD in PWell, outside nBuLay (32/0), and contacted to Metal1: p+ inside an NWell ring over nBuLay lies in an isolated p-well, and an uncontacted p+ island ties nothing. Every part of N+ active in PWell must lie within 20 um of a tie (LU.b). The distance is Euclidean, and the worst is found by bisection to one database unit.

| rule | layer | space below which it fails | line wider than | parallel run longer than |
|---|---|---|---|---|
| M1.e | Metal1 (8/0) | 0.22 um | 0.3 um | 1 um |
| M1.f | Metal1 | 0.6 um | 10 um | 10 um |
| M2.e to M5.e | Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0) | 0.24 um | 0.39 um | 1 um |
| M2.f to M5.f | Metal2 to Metal5 | 0.6 um | 10 um | 10 um |
| TM2.bR | TopMetal2 (134/0) | 5 um | 5 um (outside IND) | 50 um |

As in the kit's deck, the wide part of a layer is what survives a shrink and a regrow by half the width, and the space of any line of the layer to a wide part is checked over a parallel run longer than the threshold. A line wider than the threshold beside a narrow one therefore counts, and two narrow lines never do. The parallel run of two lines is the union of the projections of every pair of their facing edges that are closer than the space, so a run that a jog splits into several edge pairs is measured whole. One pair of lines counts once for each axis on which they face. The rule values are those of the kit's layout rules, sections 5.16, 5.17, 5.25 and 7.2.

## Differences from the kit's deck

The kit's deck checks the space from the metal to its own wide part with KLayout's shielding on. The edge of a wide part lies on the edge of its line, so it shields every pair between two wide lines, and two wide lines pass at any space. The script turns KLayout's shielding off and drops a pair only when the metal between its edges leaves no clear stretch longer than the run threshold. A pair whose edges are not both horizontal or both vertical is counted, so it can't be lost.

The kit's deck flags an N+ shape only when no part of it is within 20 um of a tie, while the rule (and this script) requires every part to be. An N+ strip that starts near a tie and runs past 20 um passes the deck and fails here.

## Failures met

The first version measured the parallel run edge pair by edge pair, so a run split by a jog was never measured whole. A Metal2 line 0.215 um from a 0.5 um line over two 0.9 um pieces gave 0 violations, while a straight 0.235 um space over 1.8 um gave one. It also took any p+ Activ in PWell as a tie, so a contacted p+ tie inside an isolated p-well, or an uncontacted p+ island 4 um from the N+, hid an N+ area 30 um from the only real tie. Both are fixed as described above, and `tests/cases/rule_layouts.py` holds each case just inside and just outside: jogged runs of 2 x 0.49 um (0) and 2 x 0.51 um and 2 x 0.9 um (1 each) at 0.215 um, the same at 0.245 um (0), and N+ at 19.5 um (0) and at 30 um (1) from the only real tie, once beside an isolated tie and once beside an island. Run on the old script, the jogged runs of 1.02 and 1.8 um and the N+ at 30 um gave 0. The cases were not run through the kit's deck.

## Comparison with the kit's deck

The test layouts from `tests/cases/rule_layouts.py` were run through the kit's `run_drc.py` on one thread (tables latchup, metal1, metaln and topmetal2, KLayout 0.30.8), and the deck's markers were counted against the script's figures.

| case | kit's deck | script |
|---|---|---|
| narrow line beside a wide one, M1.e, M2.e, TM2.bR | 1 each | 1 each |
| narrow 0.16 um Metal1 line between two 12 um lines at 0.18 um | M1.e 2, M1.f 2 | M1.e 2, M1.f 2 |
| two wide lines just inside the space (M1.e, M1.f, M2.e, M2.f, TM2.bR) | 0 | 0 |
| two wide lines just below the space (M1.e, M1.f, M2.e to M5.e, M2.f, TM2.bR) | 0 | 1 each |
| N+ 22, 25 and 48 um from the nearest tie, or with no tie | 1 each | 1 each |
| N+ reaching 20.1, 21.9 and 30 um, partly within 20 um | 0 | 1 each |
| N+ reaching 19.9 um or less | 0 | 0 |

The deck's misses are the two effects above. Each is a case of `tests/test_layout_rules.py`, which holds the script to the known answer.
