# Limiter layout

## Design

The limiter is drawn by layout/limiter.tcl, which places the kit's Magic device generators and wires them by hand (`make layout` writes build/layout/limiter.gds). Every device has nf = 1 and its own guard ring.

- One row holds the nfets and then the pfets, each group on one tie (vss for the p-taps, vrect for the n-well rings). Every terminal drops a metal2 stub to a metal3 track of its net in a channel below the row.
- The input pair is four 4/4 units in the order Mp3, Mp4, Mp4, Mp3 with a shorted dummy at each end, so both halves share one centroid.
- The divider is one array of 26 res_xhigh_po strips of 245 um. Each 980 um unit is four strips in series, placed in the order 123456654321123456654321, so every unit has the same centroid, with a dummy strip on vss at each end. The joints between strips alternate between the channel below and a second channel above the array.
- The four MIM units sit in one row above the devices, and each plate's metal4 runs straight down to its track. C1 is drawn as two units, because the generator stops at 30 um, and C3 is one unit since it was halved (note 'Limiter: the clamp gate slewed too slowly on a 10 nA floor'). The schematic has the same units.
- The ports vrect, vss, vref, ib_lim and ref_ok are labelled on their metal3 tracks at the left edge of the channel. All p-taps go to vss, the one substrate ground.

| Figure | Value |
|---|---|
| bounding box (um) | 157.6 x 279.3 |
| limiter.area_um2 | 44011 |
| limiter.wiring_fF (capacitance only) | 671.0 |
| largest couplings between signal nets (fF) | vrect to vref 14.6, n1 to out 9.2, d3 to tap 8.9, ref_ok to tap 8.4 |

`signoff run signoff/limiter.toml --only drc,lvs,pex`, 2026-12-24: DRC clean in the KLayout deck and in Magic's full rules, LVS matched, capacitance extracted. The rest of the area is empty above the devices, next to the divider. A divider of eight shorter strips a unit would halve the height.

## Failure: rings of neighbours overlapping

The first script abutted the devices' boundaries, so the rings of neighbours coincided. Magic's full rules refused it: a contact layer may not overlap partly between subcells, and the ring contacts of two cells fell 0.17 um apart or less (licon.2). The devices now stand 0.45 um apart, which keeps the rings 0.28 um apart and lets the n-wells of neighbouring pfets merge, and each pair of rings is joined on li along the bottom.
