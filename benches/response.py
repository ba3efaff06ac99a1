#!/usr/bin/env python3
"""LOS response of the whole circuit to a step from 3 dB below this corner's set level to 3 dB above its
clear level, and back. The levels come from a threshold run at the same corner and sample."""

import bench_run
import threshold
from bench_run import levels


def main():
    folder, vdd = bench_run.folder(), bench_run.vdd()
    result = threshold.measure(folder, vdd)
    clear, set_level, _ = levels.levels(result["points"], result["clear_trip"], result["set_trip"])
    low = set_level * 10 ** (-3 / 20) / result["pin_ratio"]
    high = clear * 10 ** (3 / 20) / result["pin_ratio"]
    figures = bench_run.simulate("response.sp", folder, low=low, high=high)
    if figures["held_v"] < vdd / 2:
        raise levels.MeasurementError("LOS was not set before the step up")
    print(f"low_mv = {1000 * low:.4f}")
    print(f"high_mv = {1000 * high:.4f}")
    print(f"up_us = {figures['up_us']:.4f}")
    print(f"down_us = {figures['down_us']:.4f}")
    print(f"time_us = {max(figures['up_us'], figures['down_us']):.4f}")
    print(f"los_edges = {figures['los_edges']:.0f}")


if __name__ == "__main__":
    bench_run.run(main, "response")
