# Multiplier: kit well diodes and the transient

## What failed

Transient runs of the multiplier stop within a few nanoseconds with "Timestep too small" at pump1 whenever the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) sits on a pump node. Tighter or looser tolerances, trapezoidal integration, `itl4=200`, `chgtol`, `trtol=1` and `rshunt` do not help. With the diode on the holding nodes only, the run completes but is wrong. At 0.6 V of carrier the ten-stage cell then returns 43 uA into a rail held at 1.5 V for 21 uW at its pin, three times more power out than in. Without the well diodes the same run gives 0.9 uA, which is plausible.

## Cause

Both well diode models (pw2dn and ps2dn) give a series resistance of 900e-12 scaled down by the diode area, about 1e-11 ohm for our wells. The diode current is the voltage across that resistance times a conductance of about 1e11 S, and the rounding of a node voltage near 1 V (about 1e-16 V) is then worth about 1e-5 A. An operating point of one pw2dn at 0.75 V under a 1.5 V cathode shows it directly: the anode source delivers -7.63 uA (exactly 2^-17 A) while the cathode source returns 0.75 pA. On a swinging node the same noise defeats the timestep control, and on a quiet node it adds spurious microamps.

## Fix

The cell generator writes the well diodes only on request (`-wells kit`), and the checked-in cell is written with `-wells omitted`. Each device keeps its drain and source junctions (ad, as, pd, ps), which carry the reverse leakage that matters. What is lost:

- the p-well to deep n-well capacitance, about 30 fF on each pump node against a 2 pF coupling capacitor;
- the deep n-well to substrate capacitance, which sits on vrect and vss beside cstore;
- the leakage of both wells, below 1 pA at 1.5 V.

The kit's sky130_fd_pr__diode_pw2nd_05v5 is not a substitute, because it models an n+ diffusion in p-well (200 times the saturation current of the well junction) and carries the same tiny series resistance. The well junctions must come back with the extracted layout, where Magic writes them as capacitance only.
