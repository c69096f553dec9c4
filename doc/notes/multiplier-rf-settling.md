# RF bench: judged window in a settling rail

## What failed

The first rf bench settled the macro with the carrier off and the rail held at 1.40 V, started the carrier from that state, released the rail after 1.5 us and judged the last 100 cycles before 4 us. The design review of the first cut ran the same deck for longer at tt. The rail mean fell from 1.3990 V at 1.6 us to 1.3951 V at 4 us and only recovered to 1.4048 V by 12 us, so the judged window sat in a trough. The +0.026 mV that passed tt was about 0.24 uA on 500 pF, close to what reltol 1e-4 resolves over 50 cycles.

## Cause

The carrier-off state leaves the multiplier's pump and hold nodes far from where the carrier puts them, and 1.5 us of held carrier did not bring them there. After the release the multiplier was still charging its own holding capacitors, which took current from the rail for several microseconds.

## Fix

The carrier run now starts the multiplier's stage nodes on the even split of the 1.40 V rail, the state that the class-C solution gives, and holds the rail at 1.40 V through 10 Ohm for the first 2.5 us. The bench reads the held current over the two windows of 100 cycles before the release. The later one is printed as `rail_balance_ua` (the multiplier's surplus over the macro's draw), and the state counts as settled (`settled = 1`) when the two differ by less than 20 nA. `alive` is 1 only in a settled state. The rail is then released and `rail_rise_mv` is judged over the last 100 cycles before 4 us as before, so the carrier budget of 4 us is kept.

The held current resolves nanoamps where the free rail's trend does not. Both tests of a known imbalance stay (rail_imbalance_surplus and rail_imbalance_deficit), and tests/cases/rail_held.sp holds the same ±0.2 uA imbalance on a held rail, whose mean holding current must come out at ±0.2 uA within 5 nA.

Runs of `signoff sim signoff/junco_wake.toml rf --corner CORNER --at prf_dbm=-10` on 2026-12-24 (schematic, the cell of doc/multiplier.md):

| Corner | rail_balance_early_ua | rail_balance_ua | settled | rail_rise_mv | Free rail trend from the balance (mV over 50 cycles) | Run time (s) |
|---|---|---|---|---|---|---|
| tt | +0.1833 | +0.1849 | 1 | +0.018 | +0.020 | 181 |
| ss_cold | -0.7348 | -0.7326 | 1 | -0.071 | -0.080 | 179 |
| ff_hot | -0.6736 | -0.6727 | 1 | -0.066 | -0.073 | 161 |

The balance moves by 1 to 2 nA between the held windows, and the free rail's trend after the release has the sign and about the size that the held balance predicts on 500 pF, so the judged window follows a settled state.
