#!/usr/bin/env python3
"""Wake-up of the whole circuit: time to a valid output with a sine 3 dB above this corner's clear level,
and LOS clearings with no input and with a sine and a PRBS7 2 dB below the clear level, the enable at
several input phases. With --time-only it runs the threshold and the timed case alone."""

import argparse
import math
from concurrent.futures import ThreadPoolExecutor

import bench_run
import threshold
from bench_run import levels

ENABLE = 0.2e-6
# a square-law detector sees twice the mean square in a PRBS of the same peak as a sine
PRBS_SCALE = 1 / math.sqrt(2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--time-only", action="store_true")
    time_only = parser.parse_args().time_only
    folder, vdd = bench_run.folder(), bench_run.vdd()

    # The cases run four at a time, one ngspice thread each, the longest (PRBS7) first. All but the one
    # with no input wait for this corner's threshold run.
    with ThreadPoolExecutor(max_workers=4) as pool:
        level = pool.submit(threshold.measure, folder, vdd)
        runs, enables = {}, {"wakeup_idle": ENABLE}
        if not time_only:
            runs["wakeup_idle"] = pool.submit(bench_run.simulate, "wakeup.sp", folder, name="wakeup_idle")

        result = level.result()
        clear = levels.amplitude_at(result["points"], result["clear_trip"]) / result["pin_ratio"]
        above, below = clear * 10 ** (3 / 20), clear * 10 ** (-2 / 20)

        if not time_only:
            cases = [(f"wakeup_prbs_{index}", {"word": below * PRBS_SCALE, "enable": ENABLE + index * 0.52e-6,
                                               "prbs_start": 0})
                     for index in range(2)]
            cases += [(f"wakeup_sine_{phase}", {"amp": below, "phase": phase}) for phase in (0, 90)]
            for name, values in cases:
                enables[name] = values.get("enable", ENABLE)
                runs[name] = pool.submit(bench_run.simulate, "wakeup.sp", folder, name=name, **values)
        # The timed case runs past the limit, so that a late wake-up is still timed.
        strong = pool.submit(bench_run.simulate, "wakeup.sp", folder, name="wakeup_above", amp=above,
                             enable=ENABLE, duration=7e-6)

        strong = strong.result()
        figures = {name: run.result() for name, run in runs.items()}

    # the sequencer's time from EN to ready in every case, which a miscounted wake-up would move
    sequence = [strong["ready_us"] - 1e6 * ENABLE]
    sequence += [values["ready_us"] - 1e6 * enables[name] for name, values in figures.items()]
    print(f"ready_earliest_us = {min(sequence):.4f}")
    print(f"ready_latest_us = {max(sequence):.4f}")

    if strong["first_clear_us"] < 0:
        raise levels.MeasurementError("LOS never cleared with a sine 3 dB above the clear level")
    print(f"above_clear_mv = {1000 * above:.4f}")
    print(f"time_us = {strong['first_clear_us'] - 1e6 * ENABLE:.4f}")
    if time_only:
        return

    false_clears = 0
    for name, values in figures.items():
        print(f"{name}_clears = {values['clears']:g}")
        false_clears += int(values["clears"])
    print(f"below_clear_mv = {1000 * below:.4f}")
    print(f"false_clears = {false_clears}")


if __name__ == "__main__":
    bench_run.run(main, "wakeup")
