# Wake at the crossed corner, attempt 3: a larger raised tail with vref held

## Change

MTB at 14 um (70 nA while rst is high), a 22 x 22 um MIM (1 pF) from vref to vss inside the LDO, and the POR's MNG and MNF moved next to ok_b (attempt 1). The capacitor was meant to take the overshoot at tt back under the 1.26 V of row wake_peak: with it alone, the replays at tt peak at 1.246 V (1 pF) and 1.248 V (3 pF) against 1.255 V.

## Runs

Replays of the wake transient as in attempt 1 (decks not kept), and the whole wake bench, `signoff sim signoff/junco_wake.toml wake --corner CORNER` and `signoff sim signoff/crossings/bias.toml wake --corner CORNER --at vdd=1.5`, 2026-12-25, schematic reference, LDO and POR.

| Case | tt | ss_cold | ff_hot | ff, 70 C, passives high |
|---|---|---|---|---|
| replay, wake and peak | 12.13 us, 1.254 V | 14.28 us, 1.301 V | 10.42 us, 1.226 V | 17.42 us, 1.183 V |
| replay with MTB at 12 um | 12.61 us, 1.252 V | 14.78 us, 1.299 V | 10.89 us, 1.225 V | 18.46 us, 1.183 V |
| whole bench, wake and peak | 12.13 us, 1.254 V | no value | 10.41 us, 1.242 V | no value |
| whole bench, model_release | 41.5 mV | no value | 47.7 mV | no value |

At ss_cold and at the crossed corner the bench stops in the model's characterisation, because vref has not recovered after the LDO's enable (7.3 and 8.1 mV low at ss_cold). The held loop's margins are those of MTB at 14 um in attempt 1 (19.2 degrees at 2 uA at ff_hot); the capacitor sits behind the loop bench's ideal vref.

## Why it falls short

The wake and wake_peak rows hold at every corner in the replays, but vref now settles too slowly after the enable for the model to be characterised, the model's release level is 41.5 and 47.7 mV from the transistors' at tt and ff_hot, past the 30 mV of row model_release, and the held loop keeps the low margin of attempt 1.
