# LDO: vreg leaves the window in a carrier gap at ff_hot

## What failed

A 13 us carrier gap at ff_hot, run at -9 dBm where the macro is alive, takes vreg to 1.1255 V, below the 1.14 V window, and vreg is still at 1.133 to 1.135 V 4 us after the carrier returns (`make carrier-gap RUN_CORNERS=ff_hot FIELD_AT=--at=prf_dbm=-9`, extracted multiplier and limiter, 2026-12-24). Reset stays released and the rail recovers, rising 0.086 mV over the last 200 ns.

## Cause

The macro takes its 2.5 uA from cstore through the gap, so the rail falls by 62 mV to 1.338 V. At ff_hot vreg is already 29 mV below its trimmed 1.195 V on a 1.40 V rail (1.166 V, row sensitivity_vreg_low), so the LDO has no headroom left and vreg follows the rail down. At tt (1.185 V at 1.40 V) the same gap leaves vreg 2.5 mV inside the window, and at ss_cold (1.205 V) 19 mV inside it.

## Fix

None yet. The LDO needs less headroom at ff_hot, or the rail must sit higher at the sensitivity point. A larger cstore would only shrink the drop in proportion (about 4.6 mV/us at 540 pF).
