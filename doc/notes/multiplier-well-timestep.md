# Multiplier: kit well diodes and the transient

## What failed

Transient runs of the multiplier stop within a few nanoseconds with "Timestep too small" at pump1 whenever the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) sits on a pump node. Tighter or looser tolerances, trapezoidal integration, `itl4=200`, `chgtol`, `trtol=1` and `rshunt` do not help. With the diode on the holding nodes only, the run completes but is wrong. At 0.6 V of carrier the ten-stage cell then returns 43 uA into a rail held at 1.5 V for 21 uW at its pin, three times more power out than in. Without the well diodes the same run gives 0.9 uA, which is plausible.

## Cause

Both well diode models (pw2dn and ps2dn) give a series resistance of 900e-12 scaled down by the diode area, about 1e-11 ohm for our wells. The diode current is the voltage across that resistance times a conductance of about 1e11 S, and the rounding of a node voltage near 1 V (about 1e-16 V) is then worth about 1e-5 A. An operating point of one pw2dn at 0.75 V under a 1.5 V cathode shows it directly: the anode source delivers -7.63 uA (exactly 2^-17 A) while the cathode source returns 0.75 pA. On a swinging node the same noise defeats the timestep control, and on a quiet node it adds spurious microamps.

## Fix

The cell generator (cells/multiplier_gen.tcl) writes no well diodes. Their capacitance goes in as plain capacitors instead, computed from the kit's pw2dn and ps2dn laws at each node's reverse bias, with the arithmetic beside each capacitor in the schematic:

- the p-well to deep n-well capacitance of each device, from its p-well (tied to the cathode) to its deep n-well on vrect, at the reverse bias of the p-well node's mean with the rail at 1.40 V;
- the deep n-well to substrate capacitance of all 24 wells, as one capacitor from vrect to vss.

Each value is the typical one times the kit's own corner parameter (sw_pw_dnw_cj / 3.824e-4 or sw_dnw_sub_cj / 7.743e-5), so the capacitors follow the process corner as the kit's diodes would. The temperature coefficient of the junction capacitance (about 0.16 %/K) is left out, which moves the values by -5 % at 0 C and +6 % at 70 C. The leakage of both wells, below 1 pA at 1.5 V, is also left out. Each device keeps its drain and source junctions (ad, as, pd, ps), which carry the reverse leakage that matters.

The kit's sky130_fd_pr__diode_pw2nd_05v5 is not a substitute, because it models an n+ diffusion in p-well (200 times the saturation current of the well junction) and carries the same tiny series resistance. The estimates stay until the extracted layout replaces them.
