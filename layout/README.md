# Capacitor bank layout

`cdc_capbank.tcl` draws the bank in Magic as an array of 14.35 x 14.35 um cap_mim_m3_1 units. You build it with `make layout`, which writes `build/layout/cdc_capbank.gds` and `.mag`, and you judge it with `signoff run signoff/cdc_capbank.toml`. `make picture` redraws `doc/cdc_capbank.png` from the GDS with KLayout.

![Capacitor bank](../doc/cdc_capbank.png)

## Placement

The 16 units, the 7 baseline units and the spare fill a core of 6 x 4 positions, which a ring of 24 dummies surrounds. The dummies have both plates on VSSA, so LVS drops them and the schematic does not show them. The core is placed as follows, top row first (numbers are units Bn, b is the baseline, s the spare):

| | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| row 4 | B9 | b | B4 | B12 | b | B1 |
| row 3 | B7 | B11 | b | s | B3 | B15 |
| row 2 | B14 | B2 | b | b | B10 | B6 |
| row 1 | B0 | b | B13 | B5 | b | B8 |

Units pair about the centre (B0 with B1, B2 with B3 and so on), so the units' centroid is at the centre of the array and any two consecutive units that DWA selects are balanced. The baseline and the spare together are balanced too. Seven units cannot sit about the centre of an even grid, so the baseline's centroid is 1.48 um left of and 1.27 um below the centre, one fourteenth of a pitch in each direction.

## Routing

Every bottom plate has a met3 stub that crosses the whole 6 um channel at the right of its column, and a via2 down to its own met2 track, which runs the full height of the array. Every route therefore has the same length and crosses the same wires, whatever the unit's position. The baseline's seven tracks are joined by a met3 bar under the array. The spare's track is tied to the dummy ring. Top plates are strapped on met4 along each column and joined by two met4 bars, one between the core and each dummy row.

## Ports

| Port | Layer | Place |
|---|---|---|
| TOP | met4 | left end of the lower bar |
| B0 to B15 | met2 | bottom end of each track |
| BOFF | met3 | left end of the baseline bar |
| VSSA | met3 | dummy ring, left column |

## Extracted figures

The figures below come from `signoff run signoff/cdc_capbank.toml` on the Magic extraction of the layout (bench `benches/capbank.sp`, all three corners, 30 mismatch samples for the ratio).

| Figure | Value |
|---|---|
| Unit, MIM alone (tt) | 420.5 fF |
| Wiring between TOP and each bottom plate | 18.5 to 19.2 fF |
| Baseline over the mean unit, worst | 7.003 |
| Worst unit about the mean, no mismatch | 0.10 % |
| Area | 17,840 um2 |
