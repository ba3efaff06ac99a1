#!/usr/bin/env python3
"""Clear level of the RIMDET model, with parameters from this corner's block runs, against the transistors'."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import bench_run
import threshold
from bench_run import ROOT, levels

sys.path.insert(0, str(ROOT / "scripts"))
import model_fit  # noqa: E402
import model_sim  # noqa: E402

LAW_SPAN = 0.06
BURST_STOP = 3.52e-6
SUPPLY_MIN = 1.6
BIAS_MIN = 0.5e-6
STEP = 0.5e-9
SEARCH = (0.02, 0.1, 10)


def gate_nets(netlist):
    """Signal squarer gates: flattened names in the extracted core, hierarchical in the schematic."""
    text = Path(netlist).read_text()
    join = "_" if "xsqp_gn" in text else "."
    nets = {}
    for side in "np":
        for end, squarer, replica in (("P", "xsqp", "xqa"), ("N", "xsqn", "xqb")):
            nets[f"GATE_R_{side.upper()}_{end}"] = f"xcore.{replica}{join}g{side}"
            nets[f"GATE_{side.upper()}_{end}"] = f"xcore.{squarer}{join}g{side}"
    return nets


def block_runs(folder, vdd):
    """The model's parameters from the extractor, ladder, core, averager and comparator at this corner."""
    deck = (ROOT / "benches" / "model_blocks.sp").read_text()
    for token, net in gate_nets(os.environ["SIGNOFF_NETLIST"]).items():
        deck = deck.replace(token, net)
    template = folder / "model_blocks.template.sp"
    template.write_text(deck)
    figures = bench_run.simulate(str(template), folder, name="model_blocks")

    vr_rest, law_n2, law_n4 = model_fit.law_fit(levels.read_table(folder / "law_n.txt", 2), LAW_SPAN)
    vr_rest_p, law_p2, law_p4 = model_fit.law_fit(levels.read_table(folder / "law_p.txt", 2), LAW_SPAN)
    if abs(vr_rest_p - vr_rest) > 1e-4:
        raise levels.MeasurementError("the two law sweeps start from different V_r")
    resistance, tau = model_fit.time_constant(levels.read_table(folder / "averager.txt", 3))
    rise = levels.read_table(folder / "rise.txt", 4)
    fall = levels.read_table(folder / "fall.txt", 4)
    trip_rise = levels.trip_voltage(rise, vdd, falling=False) - rise[0][3]
    trip_fall = levels.trip_voltage(fall, vdd, falling=True) - fall[0][3]
    gain, tau_return = model_fit.gate_return(levels.read_table(folder / "burst.txt", 2), BURST_STOP, tau,
                                             figures["va_rest"])
    params = {
        "va_rest": figures["va_rest"], "vr_rest": vr_rest,
        "law_n2": law_n2, "law_n4": law_n4, "law_p2": law_p2, "law_p4": law_p4, "law_span": LAW_SPAN,
        "beta_n": figures["beta_n"], "beta_p": figures["beta_p"],
        "feed_n": figures["feed_n"], "feed_p": figures["feed_p"],
        "tap_n_clear": figures["tap_n_clear"], "tap_p_clear": figures["tap_p_clear"],
        "tap_n_set": figures["tap_n_set"], "tap_p_set": figures["tap_p_set"],
        "tau_average": tau, "trip_rise": trip_rise, "trip_fall": trip_fall,
        "return_gain": gain, "return_tau": tau_return,
        "vdda_min": SUPPLY_MIN, "vddd_min": SUPPLY_MIN, "ibias_min": BIAS_MIN, "step": STEP,
    }
    return params, {"resistance": resistance, "reference": figures["reference"], "vr_clear": figures["vr_clear"]}


def model_levels(folder, params, vdd, reference):
    path = folder / "model.params"
    model_fit.write_params(path, params)
    model = model_sim.Model(model_sim.compile_model(folder), path, vdd, reference)
    low, high, steps = SEARCH
    clear = model_fit.clear_level(model.clears, low, high, steps)
    set_level = model_fit.set_level(lambda amplitude: model.sets(amplitude, 2 * clear), low, clear, steps)
    return clear, set_level, model.runs


def main():
    folder, vdd = bench_run.folder(), bench_run.vdd()

    # The transistors' threshold run goes beside the block runs and the model, one ngspice thread each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        search = pool.submit(threshold.measure, folder, vdd)
        params, extra = block_runs(folder, vdd)
        clear, set_level, runs = model_levels(folder, params, vdd, extra["reference"])
        result = search.result()
    transistor_clear, transistor_set, _ = levels.levels(result["points"], result["clear_trip"], result["set_trip"])

    print(f"threshold_error_db = {model_fit.error_db(clear, transistor_clear):.4f}")
    print(f"model_clear_mv = {1000 * clear:.4f}")
    print(f"transistor_clear_mv = {1000 * transistor_clear:.4f}")
    print(f"model_set_mv = {1000 * set_level:.4f}")
    print(f"transistor_set_mv = {1000 * transistor_set:.4f}")
    print(f"model_runs = {runs}")
    print(f"reference_mv = {1000 * extra['reference']:.4f}")
    print(f"averager_kohm = {extra['resistance'] / 1000:.4f}")
    print(f"tau_average_us = {1e6 * params['tau_average']:.4f}")
    print(f"beta_n = {params['beta_n']:.4f}")
    print(f"beta_p = {params['beta_p']:.4f}")
    print(f"feed_n = {params['feed_n']:.5f}")
    print(f"feed_p = {params['feed_p']:.5f}")
    print(f"law_n2 = {params['law_n2']:.4f}")
    print(f"law_p2 = {params['law_p2']:.4f}")
    print(f"replica_clear_mv = {1000 * (extra['vr_clear'] - params['vr_rest']):.4f}")
    print(f"tap_set = {params['tap_n_set']:.4f}")
    print(f"trip_rise_mv = {1000 * params['trip_rise']:.4f}")
    print(f"trip_fall_mv = {1000 * params['trip_fall']:.4f}")
    print(f"return_gain = {params['return_gain']:.4f}")
    print(f"return_tau_us = {1e6 * params['return_tau']:.4f}")


if __name__ == "__main__":
    bench_run.run(main, "model")
