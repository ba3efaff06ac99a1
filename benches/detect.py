#!/usr/bin/env python3
"""LOS decisions of the whole circuit after wake-up, in two runs side by side, one ngspice thread each:
no input, 11 mV and 90 mV sines and a step of the input common mode (detect.sp), and a 90 mV PRBS7
followed by a step of VDDA (detect_word.sp). Each run wakes the circuit up on its own."""

from concurrent.futures import ThreadPoolExecutor

import bench_run


def main():
    folder = bench_run.folder()
    with ThreadPoolExecutor(max_workers=2) as pool:
        sine = pool.submit(bench_run.simulate, "detect.sp", folder, name="detect_sine")
        word = pool.submit(bench_run.simulate, "detect_word.sp", folder, name="detect_word")
        sine, word = sine.result(), word.result()
    print(f"sine_right = {sine['right']:g}")
    print(f"word_right = {word['right']:g}")
    print(f"set_small_v = {sine['set_small_v']:.4f}")
    print(f"clear_sine_v = {sine['clear_sine_v']:.4g}")
    print(f"clear_word_v = {word['clear_word_v']:.4g}")
    print(f"correct = {int(sine['right'] == 1 and word['right'] == 1)}")


if __name__ == "__main__":
    bench_run.run(main, "detect")
