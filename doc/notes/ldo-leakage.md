# LDO offset from switch leakage at ff_hot

## What failed

These figures come from runs of the LDO alone on the schematic with an ideal 0.6 V reference, whose decks are not kept. At ff_hot, vreg settled at 1.159 V against 1.204 V at tt on the same code, with an ideal 0.6 V reference. The pull-up MEN1 (W/L 1/0.15) holds n1 at vrect in power-down and is off in operation, but at ff and 70 C a minimum-length pfet_01v8 with about 1 V across it leaks near 15 nA. That current entered n1 against a 20 nA tail and moved the amplifier by about 22 mV at its input. The transmission gate on n1 (MBSW, MBSWP) leaked the same way from bx, which sits at vrect while boost is low.

## Fix

MEN1, MEN2, MBSW and MBSWP are 1 um long. vreg at ff_hot is now 1.204 V. Every off device on a high-impedance node is made long, and the same rule was applied to the POR (MC1, MOKP).
