# Multiplier: settled start of the efficiency bench

## What failed

The first efficiency bench settled the multiplier once on a held output, saved the node voltages and restarted each search run from them. The same twelve-stage cell then gave anything from 5.1 % to 10.8 % at tt, depending only on the length of the settling run.

## Cause

Two faults added up.

- The settling run used a maximum step of 1/2000 of its length, which is longer than the carrier period for runs above about 2.2 us. Such a run does not follow the carrier and lands in another state.
- A restart from saved node voltages loses the phase of the carrier. The pump nodes are restored, but the pin starts at 0 V, so every coupling capacitor starts with a charge that is off by the pin voltage at the saved instant (up to 0.7 V).

A single run held at 1.5 V through 10 Ohm from the even split of the output shows that the stage nodes settle within 0.5 us, both from a 1 Ohm source and through the L-network.

## Fix

Each search run is now one transient at a step of 1/40 of a period. The output is held at 1.5 V through a 10 Ohm switch for 600 ns and then released onto 150 kOhm and 200 pF, and the last 100 cycles before 1 us are measured. With that, the 40 um cell of the time gave 7.3 % at tt and the source power at which the output holds 1.5 V agrees within 0.1 dB with the held run. Note that the same step hazard applies to any settling of the macro with the carrier on.

The 14 um cell that replaced it gives 4.9 % at tt in the same bench (`signoff sim signoff/junco_wake.toml eff --corner tt`), as the note on the coil loss explains.
