# Model: boost from a full rail, and a POR tap that ignored a driven vreg

## What failed

The logic bench failed on the model alone in two sequences. With pd low from an empty rail at -10 dBm, the rail never rose: the model's boost drew its full 15 uA from a rail that the carrier fed with about 4.5 uA, even once vreg had reached the rail. In the falling-vreg sequence, where the bench forces the model's vreg down a ramp to 0.6 V, por_ok stayed high and boost stayed off, with the model's POR tap at 1.18 V.

## Cause

In the boost branch the model took the boost current from the rail whatever vreg did, although the pass device can carry only what moves vreg once vreg has reached the rail. The POR tap integrated the LDO's own step, not the change of vreg, so a vreg driven from outside left the tap where the LDO's step pushed it.

## Fix

A boost into a vreg at the rail takes only what the load and creg take. The tap follows the change of vreg itself from one step to the next, so a bench may drive vreg. The logic bench then passes both sequences at tt (`signoff sim signoff/junco_wake.toml logic --corner tt`, 2026-12-24: power-up with pd low released at 281 us, the falling vreg released 2.2 us after the ramp ends, RTL and gate netlist alike).
