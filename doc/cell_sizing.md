# Bitcell sizing

The storage core of the dingo-bank cell is a 6T latch: pull-ups XPUL and XPUR, pull-downs XPDL and
XPDR, and the write access devices XAXL and XAXR on wwl. The read stack (XRD on qb, XRA on rwl)
only takes current from rbl and never drives q or qb, so read stability plays no part in these
sizes. The core is sized for hold SNM, write margin and retention voltage alone.

| Device | Instances | W/L (um) |
|---|---|---|
| Pull-up | XPUL, XPUR | 0.84/0.17 |
| Pull-down | XPDL, XPDR | 0.84/0.3 |
| Write access | XAXL, XAXR | 0.84/0.3 |
| Read stack | XRD, XRA | 1.68/0.15 |

We size by two ratios, each taken against the write access device, as in "Analysis of 6T SRAM
static noise margin, data retention voltage, read margin and write margin for low-power
application" (section 3, SRAM Working):

- the cell ratio, (W/L) of the pull-down over (W/L) of the access device, 1.0 in this cell;
- the pull-up ratio, (W/L) of the pull-up over (W/L) of the access device, 1.76.

The paper's figures are for another process at 1 V, so only its methods carry over: the largest
square in each butterfly lobe, the highest bitline voltage that still writes, and the supply at
which a lobe reaches zero.

## Figures

| Figure | Bench and search | Definition |
|---|---|---|
| Hold SNM | hold_snm, dingo.butterfly | Side of the largest square in each lobe of the butterfly, wordlines off, at 1.4 V |
| Write margin | write_margin, dingo.write_trip | Write-bitline voltage in the last sample before the cell flips, as the bitline ramps slowly to 0 with the wordline on, at 1.4 V |
| Retention voltage | retention, dingo.retention | Supply at which a lobe reaches zero, from butterflies at 600 mV down to 30 mV in 10 mV steps |

Each lobe, write direction and retained state is its own figure. Without mismatch the cell is
symmetric, so the two figures of a pair agree to within the search's resolution. A retention
voltage that ends in .0 is the bottom of a 10 mV step, where the lobe collapsed within the step.

## Sweeps

The cell-ratio sweep moves the pull-down width from 0.42 to 1.68 um at 0.3 um length, and the
pull-up-ratio sweep moves the pull-up width over the same range at 0.17 um length, each with the
other devices at the chosen sizes. Every point runs at the corners that bound its figure over the
sign-off's corners and temperature ends: hold SNM at sf and ss, -40 C, write margin at fs and
sf, 125 C, and retention at fs, -40 and 125 C and at sf, -40 C. Mismatch is left out
here. The margins at five sigma come from the sign-off's goals and from the retention attempts
below.

`make cell-sizing` types out each variant's netlist under build/corners/sizing/, runs the three
benches through `signoff sim` with a private configuration whose [[cell]] entry points the
bitcell at the variant, and rewrites the tables below and both plots. It takes about 2
CPU-minutes.

![Cell ratio sweep](cell_sizing_cell_ratio.png)

![Pull-up ratio sweep](cell_sizing_pull_up_ratio.png)

## Results

<!-- sweep tables, written by make cell-sizing (dingo/cell_sizing.py) -->

From `make cell-sizing` of 2026-12-25: `signoff sim` of the hold_snm, write_margin and retention benches on the schematic cell, without mismatch, 2.3 CPU-minutes. Hold SNM and write margin are at 1.4 V. Each cell gives the two lobes, directions or states in the order of the column heading, in mV. The present sizes are in bold.

### Cell ratio sweep

| Cell ratio | pull-down W/L (um) | Hold SNM, sf -40 C (q low / q high) | Hold SNM, ss -40 C (q low / q high) | Write margin, fs 125 C (write 0 / write 1) | Write margin, sf 125 C (write 0 / write 1) | Retention voltage, fs -40 C (q low / q high) | Retention voltage, fs 125 C (q low / q high) | Retention voltage, sf -40 C (q low / q high) |
|---|---|---|---|---|---|---|---|---|
| 0.50 | 0.42/0.3 | 504.4 / 504.4 | 591.5 / 591.5 | 363.8 / 361.1 | 528.1 / 522.2 | 180.6 / 180.6 | 348.1 / 348.1 | 323.3 / 323.3 |
| 0.65 | 0.55/0.3 | 504.6 / 504.6 | 575.8 / 575.8 | 350.4 / 347.7 | 514.8 / 508.8 | 177.2 / 177.2 | 337.1 / 337.1 | 328.9 / 328.9 |
| 0.76 | 0.64/0.3 | 511.7 / 511.7 | 579.9 / 579.9 | 342.1 / 339.4 | 506.9 / 501.1 | 180.6 / 180.6 | 337.3 / 337.3 | 333.6 / 333.6 |
| **1.00** | **0.84/0.3** | **519.5 / 519.5** | **582.8 / 582.8** | **329.0 / 326.2** | **487.0 / 485.0** | **180.6 / 180.6** | **335.7 / 335.7** | **338.8 / 338.8** |
| 1.25 | 1.05/0.3 | 521.8 / 521.8 | 582.6 / 582.6 | 315.7 / 312.9 | 469.8 / 467.9 | 180.6 / 180.6 | 328.5 / 328.5 | 340.7 / 340.7 |
| 1.50 | 1.26/0.3 | 520.2 / 520.2 | 578.6 / 578.6 | 298.8 / 299.7 | 457.9 / 455.4 | 177.2 / 177.2 | 316.0 / 316.0 | 339.2 / 339.2 |
| 2.00 | 1.68/0.3 | 517.4 / 517.4 | 573.0 / 573.0 | 278.0 / 278.5 | 432.1 / 434.2 | 176.9 / 176.9 | 296.9 / 296.9 | 336.7 / 336.7 |

### Pull-up ratio sweep

| Pull-up ratio | pull-up W/L (um) | Hold SNM, sf -40 C (q low / q high) | Hold SNM, ss -40 C (q low / q high) | Write margin, fs 125 C (write 0 / write 1) | Write margin, sf 125 C (write 0 / write 1) | Retention voltage, fs -40 C (q low / q high) | Retention voltage, fs 125 C (q low / q high) | Retention voltage, sf -40 C (q low / q high) |
|---|---|---|---|---|---|---|---|---|
| 0.88 | 0.42/0.17 | 499.9 / 499.9 | 575.2 / 575.2 | 409.4 / 406.7 | 563.2 / 557.7 | 131.9 / 131.9 | 336.9 / 336.9 | 370.9 / 370.9 |
| 1.16 | 0.55/0.17 | 508.4 / 508.4 | 573.9 / 573.9 | 382.3 / 379.7 | 535.9 / 533.8 | 141.2 / 141.2 | 341.8 / 341.8 | 342.8 / 342.8 |
| 1.32 | 0.63/0.17 | 513.1 / 513.1 | 577.9 / 577.9 | 366.3 / 363.6 | 518.8 / 517.3 | 151.1 / 151.1 | 340.1 / 340.1 | 339.4 / 339.4 |
| **1.76** | **0.84/0.17** | **519.5 / 519.5** | **582.8 / 582.8** | **329.0 / 326.2** | **487.0 / 485.0** | **180.6 / 180.6** | **335.7 / 335.7** | **338.8 / 338.8** |
| 2.21 | 1.05/0.17 | 522.6 / 522.6 | 585.1 / 585.1 | 294.1 / 294.6 | 460.7 / 458.2 | 202.2 / 202.2 | 330.3 / 330.3 | 341.0 / 341.0 |
| 2.65 | 1.26/0.17 | 524.5 / 524.5 | 585.5 / 585.5 | 262.6 / 259.6 | 436.8 / 434.1 | 216.2 / 216.2 | 325.3 / 325.3 | 343.5 / 343.5 |
| 3.53 | 1.68/0.17 | 527.8 / 527.8 | 587.1 / 587.1 | 204.8 / 202.0 | 394.5 / 391.8 | 235.3 / 235.3 | 319.1 / 319.1 | 345.8 / 345.8 |

<!-- end of sweep tables -->

Hold SNM is almost flat against the cell ratio (505 to 522 mV at sf, -40 C), because the access
devices are off in hold, and rises slowly with the pull-up ratio (500 mV at 0.88 to 528 mV at
3.5). It stays far above 180 mV at every point.

Write margin falls with both ratios. A stronger pull-down holds the low node against the access
device on the high bitline, and a stronger pull-up holds the high node against the access device
that writes it. The pull-up ratio matters most: at fs, 125 C the margin falls from 409 mV at a
ratio of 0.88 to 205 mV at 3.5.

Retention is where the ratios part. A wider pull-down lowers the retention voltage when hot (336
to 297 mV at fs, 125 C from a cell ratio of 1 to 2) and leaves the cold corners much as they are.
A wider pull-up lowers it when cold at sf (371 mV at 0.42 um, 339 mV at 0.84 um) and raises it
when cold at fs, while the hot end moves little. The length matters as well. The first sweep of
this target, at minimum-length pull-ups, gave 378 mV at fs, 125 C for a 0.42/0.15 pull-up, and a
longer pull-up lowered the hot figure and raised the cold one at sf, -40 C (341 mV at 0.15 um,
397 mV at 0.2 um).

## Chosen point

The cell uses cell ratio 1 and pull-up ratio 1.76 (pull-ups 0.84/0.17), in bold in the tables
and marked in the plots.

- Cell ratio 1 makes the pull-down the same device as the access device, which also lets the two
  share one diffusion strip in the drawn cell. Doubling it buys 39 mV of hot retention voltage for
  twice the pull-down area and costs 51 mV of write margin at fs, 125 C. A smaller pull-down adds
  write margin that the cell does not need and raises the hot retention voltage.
- At 0.17 um the hot and the cold retention voltage are nearly equal (336 mV at fs, 125 C and
  339 mV at sf, -40 C), so neither end sets the worst mean alone, and the 0.84 um width gives the
  pull-ups 2.3 times the area of the narrowest pfet at minimum length, which cuts the retention
  voltage's mismatch sigma by 30% (below). The price is write margin, 329 mV at fs, 125 C against
  391 mV with 0.42/0.15 pull-ups, which still leaves the five-sigma goal 55 mV above its bound.

## Retention stretch

The specification's stretch is a retention voltage of at most 0.5 V. The goals take the worst
mean plus five times the worst sigma over every corner and both temperature ends, which was
554 mV with 0.42/0.15 pull-ups, although no single corner exceeded 465 mV. The worst mean was at
fs, 125 C and the worst sigma at fs, -40 C.

The attempt below was run with `signoff sim` on a copy of signoff/dingo_bank.toml whose [[cell]]
entry points the bitcell at the variant's netlist, on the schematic cell: retention with 30
samples at tt, ss, ff, sf and fs, -40 and 125 C, and hold_snm and write_margin with 30 samples at
the same corners and both temperature ends. The margins are worst mean and worst sigma combined
as in the sign-off goals, in mV, for q low / q high and write 0 / write 1.

| Change | Retention, worst mean | Retention, worst sigma | Retention, mean + 5 sigma | Hold SNM, mean - 5 sigma | Write margin, mean - 5 sigma |
|---|---|---|---|---|---|
| None (pull-ups 0.42/0.15) | 384.4 / 384.3, fs 125 C | 34.0 / 34.0, fs -40 C | 554.3 / 554.5 | 428.7 / 455.4 | 317.6 / 316.0 |
| Pull-ups 0.42/0.15 to 0.84/0.17 | 342.5 / 345.2, sf -40 C | 23.9 / 23.6, fs -40 C | 462.2 / 463.3 | 455.4 / 473.6 | 255.3 / 254.7 |

The hold SNM and write-margin figures of the old pull-ups are those of the whole sign-off run
that the README's results table named before this change. Their retention figures were run again
in the same way as the attempt and agree with that run. The first attempt met the stretch, so it
was kept and no other was made. The sign-off's own figures for the chosen cell are in the
README's results table.
