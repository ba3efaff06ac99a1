#!/usr/bin/env python3
"""Reset test of the sequencer in Icarus: unknown outputs after EN falls, from an unknown start."""

import seq_bench
from seq_bench import ROOT, BenchError

CASES = ["stopped_low", "stopped_high", "clock_unknown", "running_low", "rising_edge", "falling_edge",
         "before_rising", "after_rising"]


def main():
    work = seq_bench.folder()
    parameters = work / "rimdet_params.txt"
    seq_bench.write_parameters(seq_bench.read_parameters(seq_bench.PARAMETERS), parameters)
    image = work / "seq_reset.vvp"
    seq_bench.compile_bench(seq_bench.SOURCES + [ROOT / "tests" / "seq" / "tb_rimdet_reset.sv"], image)

    checks = 0
    unknown = 0
    for case in CASES:
        output = seq_bench.simulate(image, [f"+params={parameters}", f"+case={case}"],
                                    work / f"seq_reset_{case}.log")
        if f"case = {case}\n" not in output:
            raise BenchError(f"case {case} did not run to its end")
        values = seq_bench.figures(output, ["checks", "unknown_outputs"], "UNKNOWN", "unknown_outputs")
        print(f"unknown_outputs_{case} = {values['unknown_outputs']}")
        checks += values["checks"]
        unknown += values["unknown_outputs"]

    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    seq_bench.run(main, "seq_reset")
