#!/usr/bin/env python3
"""Clear and set levels of one corner and sample, from benches/threshold.sp."""

import bench_run
from bench_run import levels

STEP = 2e-6
WINDOWS = [(index * STEP + 1.4e-6, index * STEP + 1.95e-6) for index in range(9)]


def measure(folder, vdd):
    """Levels at the pins, the quiescent V_a, both trips, and the ratio of pin to source amplitude."""
    figures = bench_run.simulate("threshold.sp", folder)
    sweep = levels.read_table(folder / "sweep.txt", 3)
    clear_rows = levels.read_table(folder / "trip_clear.txt", 4)
    set_rows = levels.read_table(folder / "trip_set.txt", 4)
    result = {"pin_ratio": figures["pin_ratio"]}
    result["points"] = levels.sweep_points(sweep, WINDOWS, result["pin_ratio"])
    result["quiescent"] = result["points"][0][1]
    result["vr_clear"], result["vr_set"] = clear_rows[0][3], set_rows[0][3]
    result["clear_trip"] = levels.trip_voltage(clear_rows, vdd, falling=False)
    try:
        result["set_trip"] = levels.trip_voltage(set_rows, vdd, falling=True)
    except levels.MeasurementError:
        print("no_input_sets = 0")
        raise levels.MeasurementError("LOS never set on the way down to no input") from None
    return result


def main():
    result = measure(bench_run.folder(), bench_run.vdd())
    quiescent = result["quiescent"]
    print(f"va_quiescent_mv = {1000 * quiescent:.4f}")
    print(f"excess_pct = {100 * (result['clear_trip'] - quiescent) / quiescent:.4f}")
    print(f"set_margin_mv = {1000 * (result['set_trip'] - quiescent):.4f}")
    print(f"no_input_sets = {1 if result['set_trip'] > quiescent else 0}")
    print(f"replica_clear_mv = {1000 * (result['vr_clear'] - quiescent):.4f}")
    print(f"replica_set_mv = {1000 * (result['vr_set'] - quiescent):.4f}")
    print(f"comparator_clear_mv = {1000 * (result['clear_trip'] - result['vr_clear']):.4f}")
    print(f"comparator_set_mv = {1000 * (result['set_trip'] - result['vr_set']):.4f}")
    print(f"pin_ratio = {result['pin_ratio']:.4f}")
    clear, set_level, hysteresis = levels.levels(result["points"], result["clear_trip"], result["set_trip"])
    print(f"clear_mv = {1000 * clear:.4f}")
    print(f"set_mv = {1000 * set_level:.4f}")
    print(f"hysteresis_db = {hysteresis:.4f}")


if __name__ == "__main__":
    bench_run.run(main, "threshold")
