# ----------------------------------------------------------------------------
# model.py  characterised loop model over N, cold start and jitter
# ----------------------------------------------------------------------------
import argparse
import importlib.util
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise, jitter, measure, spice  # noqa: E402
from model.loop import ModelError, crossover, lock_vctrl  # noqa: E402

BENCH = "model"
RATIOS = range(14, 19)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + time.process_time()


def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    if spec is None or not (ROOT / "benches" / "logic.py").exists():
        raise ModelError("benches/logic.py with cold_start is missing")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def loop_figures(parameters, starts):
    """Crossover, margin and gain at each N with the codes the logic chose."""
    figures = {}
    for ndiv, start in starts.items():
        band, code = start["band"], start["icp"]
        bandwidth, margin = crossover(parameters, band, code, ndiv)
        vctrl = lock_vctrl(parameters, band, ndiv)
        figures[ndiv] = {"band": band, "icp": code, "bandwidth_mhz": bandwidth / 1e6, "phase_margin_deg": margin,
                         "vctrl_v": vctrl, "kvco_ghz_per_v": parameters.kvco(band, vctrl) / 1e9,
                         "icp_ua": parameters.current(code, vctrl) * 1e6,
                         "cold_start_us": start["cold_start_us"]}
    return figures


def jitter_cases(figures):
    """N with the lowest crossover, where the ring's own noise is least
    suppressed, and N with the highest ring gain, where the regulator's and
    R1's noise is largest."""
    narrow = min(figures, key=lambda ndiv: (figures[ndiv]["bandwidth_mhz"], ndiv))
    steep = max(figures, key=lambda ndiv: (figures[ndiv]["kvco_ghz_per_v"], -ndiv))
    return sorted({narrow, steep})


def summary(figures):
    values = list(figures.values())
    return {
        "cold_start_us": measure.worst([v["cold_start_us"] for v in values], "max"),
        "bandwidth_min_mhz": measure.worst([v["bandwidth_mhz"] for v in values], "min"),
        "bandwidth_max_mhz": measure.worst([v["bandwidth_mhz"] for v in values], "max"),
        "phase_margin_min_deg": measure.worst([v["phase_margin_deg"] for v in values], "min"),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    context = spice.Context(corner=args.corner)
    spice.background()

    parameters, details = characterise.characterise(context)
    characterised = cpu_seconds()
    path = context.folder / "parameters.json"
    parameters.to_json(path)

    logic = logic_bench()
    starts = {}
    for ndiv in RATIOS:
        folder = context.folder / f"cold_start_n{ndiv}"
        folder.mkdir(parents=True, exist_ok=True)
        result = logic.cold_start(str(path), ndiv, str(folder))
        if not result.get("ready"):
            raise ModelError(f"cold start at N = {ndiv} did not reach ready ({result})")
        starts[ndiv] = {key: result[key] for key in ("cold_start_us", "band", "icp")}
    figures = loop_figures(parameters, starts)
    started = cpu_seconds()

    # The detector's on-time depends on the corner alone, so both cases share one run.
    pulse = jitter.pump_on_time(context, parameters.fref)
    estimates = {ndiv: jitter.estimate(context, parameters, figures[ndiv]["band"], figures[ndiv]["icp"], ndiv,
                                       pulse)
                 for ndiv in jitter_cases(figures)}
    worst = max(estimates, key=lambda ndiv: estimates[ndiv]["jitter_rms_ps"])
    noise = estimates[worst]

    results = summary(figures)
    results["jitter_rms_ps"] = noise["jitter_rms_ps"]
    results.update({f"jitter_{key}": value for key, value in noise.items() if key.startswith("share_")})
    results["jitter_ndiv"] = worst
    results["lock_window_ps"] = parameters.lock_window * 1e12
    results.update(details)
    results["r1_ohm"] = parameters.r1
    results["c1_pf"] = parameters.c1 * 1e12
    results["c2_pf"] = parameters.c2 * 1e12
    results["loop_delay_ps"] = parameters.delay * 1e12
    results["reg_pole_mhz"] = parameters.reg_pole / 1e6
    results["icp_spread_max_pct"] = 100 * max(parameters.icp_spread)
    for ndiv, entry in figures.items():
        for key, value in entry.items():
            results[f"n{ndiv}_{key}"] = value
    results["characterise_cpu_s"] = characterised
    results["cold_start_cpu_s"] = started - characterised
    results["jitter_cpu_s"] = cpu_seconds() - started
    results["cpu_s"] = cpu_seconds()
    results.update(spice.usage_totals())
    print(f"# jitter: {jitter.NOTE}")
    spice.emit(BENCH, results)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, ModelError, ValueError, KeyError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        sys.exit(1)
