# LDO trim steps

The trim shorts four binary segments (60, 120, 240 and 480 kOhm) at the bottom of the divider, where the switches see at least 1.2 V of gate drive. Because vreg is proportional to 1 + Rtop/Rbottom, the step is not constant. At tt, in a run of the LDO alone with an ideal 0.6 V reference (a deck that is not kept), the codes span 1.120 V (code 0) to 1.304 V (code 15), which is -6.7 % to +8.6 % of 1.2 V, and the step grows from 0.78 % at code 0 to 1.3 % at code 15. Near the middle codes it is 1.0 to 1.1 %.

## Open point

With steps up to 1.15 % at the codes the corners can need (about 4 to 12), the trim residual is up to ±0.58 %, against ±0.5 % in the error budget. Moving the segments into the top leg would make the steps equal, but the switches there would get only about 0.3 V of drive. A fix would be to grade the segment values, or to place the trim segments just above the tap with pfet switches on a higher gate drive. Neither was tried.
