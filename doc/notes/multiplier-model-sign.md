# Multiplier model: sign of the reverse branch's power

## What failed

The class-C solver (model/multiplier.sv) added the power of the reversed diode's current with the wrong sign. It averaged Vd cos(theta) times the reverse current and added that to the forward branch's power. The reverse current flows only while the drive is low (cos(theta) below about Vout/(2N Vd)), so that product is negative and the solver subtracted the reverse branch's power from the input power. The design review of the first cut found the model 1.8 to 3.5 dB low against held-rail transistors at N = 12, which moved the stage-count pick from 12 to 10.

## Cause

The reverse current runs from cathode to anode while the pump node is driven below its neighbour, so the carrier does work on it. Its power is minus the mean of Vd cos(theta) times the reverse current, which is positive and adds to the input power.

## Fix

The solver now takes the weighted average with the minus sign and prints the two parts (forward_w and reverse_w) beside pin_w. The test solver_reverse_power_adds in tests/test_model.tcl gives the solver a flat reverse branch of 0.1 uA, whose mean current I0 (pi - acos c)/pi and power Vd I0 sqrt(1 - c^2)/pi are known in closed form (c = Vout/(2N Vd)). It checks both, checks that the reverse power is positive, and checks that pin_w is 2N times the sum. With the old sign the reverse power comes out negative and the test fails. The stage-count table (doc/stages.md) was generated again with the fixed solver.
