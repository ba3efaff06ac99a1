#!/usr/bin/env python3
"""Wake-up of the whole circuit: time to a valid output with a 90 mV sine, and LOS clearings with no input
and with a sine and a PRBS7 2 dB below this corner's clear level, the enable at several input phases."""

import math
from concurrent.futures import ThreadPoolExecutor

import bench_run
import threshold
from bench_run import levels

STRONG = 0.090
ENABLE = 0.2e-6
# a square-law detector sees twice the mean square in a PRBS of the same peak as a sine
PRBS_SCALE = 1 / math.sqrt(2)


def main():
    folder, vdd = bench_run.folder(), bench_run.vdd()

    # The cases run side by side, one ngspice thread each. Only those below the clear level wait for
    # this corner's threshold run.
    with ThreadPoolExecutor(max_workers=4) as pool:
        level = pool.submit(threshold.measure, folder, vdd)
        strong = pool.submit(bench_run.simulate, "wakeup.sp", folder, name="wakeup_strong", amp=STRONG,
                             enable=ENABLE, duration=6e-6)
        runs = {"wakeup_idle": pool.submit(bench_run.simulate, "wakeup.sp", folder, name="wakeup_idle")}

        result = level.result()
        clear = levels.amplitude_at(result["points"], result["clear_trip"]) / result["pin_ratio"]
        below = clear * 10 ** (-2 / 20)
        cases = [(f"wakeup_sine_{phase}", {"amp": below, "phase": phase}) for phase in (0, 90)]
        cases += [(f"wakeup_prbs_{index}", {"word": below * PRBS_SCALE, "enable": ENABLE + index * 0.52e-6,
                                            "prbs_start": 0})
                  for index in range(2)]
        for name, values in cases:
            runs[name] = pool.submit(bench_run.simulate, "wakeup.sp", folder, name=name, **values)

        strong = strong.result()
        figures = {name: run.result() for name, run in runs.items()}

    if strong["first_clear_us"] < 0:
        raise levels.MeasurementError("LOS never cleared with a 90 mV sine")
    wake = strong["first_clear_us"] - 1e6 * ENABLE

    false_clears = 0
    for name, values in figures.items():
        print(f"{name}_clears = {values['clears']:g}")
        false_clears += int(values["clears"])

    print(f"below_clear_mv = {1000 * below:.4f}")
    print(f"time_us = {wake:.4f}")
    print(f"false_clears = {false_clears}")


if __name__ == "__main__":
    bench_run.run(main, "wakeup")
