#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "plots"))
import records  # noqa: E402

# Prints what one parser makes of a case file, a line a value, or exits 1 on a record error.
kind, path = sys.argv[1:3]
try:
    if kind in ("trace", "raw"):
        columns = records.read_trace(path) if kind == "trace" else records.read_raw(path)
        for name, values in columns.items():
            print(name, *values)
    else:
        with open(path) as stream:
            text = stream.read()
        if kind == "sensitivity":
            for corner, points in records.sensitivity_runs(text).items():
                print(corner, *[f"{power} {alive} {balance}" for power, alive, balance in points])
        elif kind == "stages":
            for name, points in records.stage_curves(text).items():
                print(name.replace(" ", "_"), *[f"{count} {power}" for count, power in points])
        elif kind == "field":
            for corner, points in records.field_range(text).items():
                print(corner, *[f"{power} {alive} {rail} {vreg}" for power, alive, rail, vreg in points])
        elif kind == "field_runs":
            print(*[run.replace(" ", "_") for run in records.field_runs(text)])
        elif kind == "record":
            print(records.netlists(text), records.generated_on(text).replace(" ", "_"))
        else:
            sys.exit(f"unknown kind {kind}")
except (records.RecordError, OSError, ValueError) as error:
    sys.exit(f"record error: {error}")
