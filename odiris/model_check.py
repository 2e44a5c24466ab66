"""The model against the transistors: walk of every stop case at one trim code.

Run by signoff as a command bench at the typical corner, with the corner's
models in SIGNOFF_HEADER and the cells in SIGNOFF_NETLIST.
"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from odiris import model, model_bench, spice
from odiris.calibration import CalibrationError
from odiris.edges import crossings


def transistor_stop(runs, name, amplitude, setting, code):
    """Stop edge of the whole circuit for one pulse, from the pulse's start."""
    time, _, stop = runs.circuit(f"check_{name}", setting, amplitude, code, model_bench.STOP_SPAN)
    edges = [t for t in crossings(time, stop, runs.vdd / 2, "rise") if t > 0]
    if len(edges) != 1:
        raise model_bench.BenchError(f"{name}: {len(edges)} stop edges after the pulse, expected one")
    return edges[0]


def compare(model_stops, transistor_stops):
    """Largest difference of the two walks at any case, each walk taken from its own earliest stop.

    Both arguments map case names to stop times.
    """
    if set(model_stops) != set(transistor_stops) or not model_stops:
        raise ValueError("the model and the transistors must time the same cases")
    model_first = min(model_stops.values())
    transistor_first = min(transistor_stops.values())
    return max(abs((model_stops[name] - model_first) - (transistor_stops[name] - transistor_first))
               for name in model_stops)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--code", type=int, default=model_bench.CODE, help="trim code of every case")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            print(f"error: {name} is not set")
            return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = model_bench.Runs(folder, vdd)
    try:
        # transistors first, then the model from its own block runs
        with ThreadPoolExecutor(max_workers=model_bench.WORKERS) as pool:
            jobs = {name: pool.submit(transistor_stop, runs, name, amplitude, setting, args.code)
                    for name, amplitude, setting in model.CASES}
            transistors = {name: job.result() for name, job in jobs.items()}
        table, extras = model_bench.measure(folder, vdd, os.environ.get("SIGNOFF_CORNER", ""))
        if args.code in extras["trips"]:
            residual = extras["trips"][args.code]
        else:
            residual = runs.trips([args.code], "trip_check")[args.code]
        path = folder / model_bench.PARAMETER_FILE
        path.write_text(json.dumps(table, indent=1) + "\n")
        parameters = model.load(path)
        stops = {stop.name: stop.stop for stop in model.run_cases(parameters, residual)}
        error = compare(stops, transistors)
    except (spice.SimulationError, spice.OutputError, CalibrationError, model_bench.BenchError,
            model.ParameterError, model.ModelError) as problem:
        print(f"error: {problem}")
        return 1

    print(f"code = {args.code}")
    print(f"residual_mv = {residual * 1e3:.4f}")
    model_first, transistor_first = min(stops.values()), min(transistors.values())
    for name, _, _ in model.CASES:
        print(f"stop_{name}_model_ps = {stops[name] * 1e12:.1f}")
        print(f"stop_{name}_transistor_ps = {transistors[name] * 1e12:.1f}")
        print(f"walk_{name}_error_ps = "
              f"{((stops[name] - model_first) - (transistors[name] - transistor_first)) * 1e12:.1f}")
    print(f"walk_model_ps = {(max(stops.values()) - model_first) * 1e12:.1f}")
    print(f"walk_transistor_ps = {(max(transistors.values()) - transistor_first) * 1e12:.1f}")
    print(f"walk_error_ps = {error * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
