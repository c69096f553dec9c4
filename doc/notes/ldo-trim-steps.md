# LDO trim steps

The trim segments (300, 600, 1200 and 2400 kOhm of res_high_po) sit at the top of the divider, between vreg and the top leg. Because vreg = vref (1 + Rtop/Rbottom) is linear in the top leg, every code adds the same step, 0.0203 of the bottom leg or 1 % of vreg at a vref of 0.59 V. A high trim pin opens its switch and puts its segment in, so vreg rises with the code.

The switches are pfet_01v8_lvt (W/L 4/0.35) with the gate on the trim pin. Their nodes are within 0.2 V of vreg, so a low pin gives them over 1 V of gate drive and about 4 kOhm, which is 1.3 % of the smallest segment. A high pin holds the gate at the rail, 0.2 V or more above the source.

## What failed before

The first cut shorted binary segments at the bottom of the divider, where nfet switches had enough drive. vreg then goes as 1/Rbottom, so the step grew from 0.78 % at code 0 to 1.3 % at code 15 (LDO alone with an ideal 0.6 V reference, tt), and the trim residual reached ±0.58 % against the ±0.5 % of the error budget.

## Result

The trim search (`signoff sim signoff/junco_wake.toml wake --corner CORNER`, schematic, 2026-12-24) picks code 6 at tt (1.1986 V), code 4 at ss_cold (1.2041 V) and code 8 at ff_hot (1.1950 V), on the nominal models at 27 C. The codes that the searches ran give steps of 12.1 to 12.2 mV at tt, 12.4 to 12.5 mV at ss_cold and 11.8 to 12.0 mV at ff_hot, so every step is within 0.99 to 1.04 % of 1.2 V, and the residual is at most ±0.52 %.
