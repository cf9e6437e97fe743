#!/usr/bin/env python3
# =============================================================================
# bench.py             model bench: block runs, then the loop model
# =============================================================================
import json
import math
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import loop  # noqa: E402
import startup  # noqa: E402

RATIOS = tuple(16 + k / 2 for k in range(9))


# -----------------------------------------------------------------------------
# Cases for bandwidth and margin
# -----------------------------------------------------------------------------
def gain_cases(params, counts):
    """Every (ratio, band, segment) that the loop can sit on at this corner:
    each band that a search at -40 C, at the corner or at 125 C can choose,
    at the vctl where the corner's table gives the target."""
    corner_freqs = startup.vmid_freqs(params)
    tables = [corner_freqs] + [params["drift"][temp]["table_hz"][:, 1] for temp in blocks.TEMP_ENDS]
    cases = []
    for ratio in RATIOS:
        bands = set()
        for freqs in tables:
            bands.update(startup.candidate_bands(freqs, ratio, counts))
        for band in sorted(bands):
            if not np.all(np.isfinite(params["band_table_hz"][band])):
                raise blocks.BenchError(f"sweep: band {band} can be chosen at ratio {ratio} but was not read")
            tuning = startup.tuning_for(params, band)
            v_lock = tuning.vctl_for(ratio * loop.F_REF)
            if not blocks.VCTL_POINTS[0] <= v_lock <= blocks.VCTL_POINTS[-1]:
                continue
            segment = tuning.segment(v_lock)
            cases.append((ratio, band, v_lock, segment, tuning.slopes[segment]))
    return cases


# -----------------------------------------------------------------------------
# Drift margin
# -----------------------------------------------------------------------------
def searched_bands(freqs, counts):
    """Every band that a search on the vmid frequencies freqs can choose, at
    any ratio."""
    bands = set()
    for ratio in RATIOS:
        bands.update(startup.candidate_bands(freqs, ratio, counts))
    return bands


def drift_cases(params, counts):
    """Reach left at one temperature end on each band that a search at the
    other end can choose, as a percentage of the target."""
    cases = []
    for cal_temp, run_temp in (blocks.TEMP_ENDS, blocks.TEMP_ENDS[::-1]):
        cal = params["drift"][cal_temp]["table_hz"]
        hot = params["drift"][run_temp]["table_hz"]
        for ratio in RATIOS:
            target = ratio * loop.F_REF
            for band in startup.candidate_bands(cal[:, 1], ratio, counts):
                margin = 100 * min(target - hot[band, 0], hot[band, 2] - target) / target
                if not math.isfinite(margin):
                    raise blocks.BenchError(f"drift: band {band} was not read at {run_temp} C")
                cases.append((ratio, cal_temp, run_temp, band, margin))
    return cases


def main(argv):
    if argv[1:] != ["model"]:
        print("usage: bench.py model", file=sys.stderr)
        return 2
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model"))

    try:
        rtl = startup.read_rtl()
        params = blocks.measure(workdir, lambda freqs: searched_bands(freqs, rtl))
    except (blocks.BenchError, startup.SequencerError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # entries that were not read are written as null
    def listed(value):
        if not isinstance(value, np.ndarray):
            return value
        return np.where(np.isfinite(value), value, None).tolist() if value.dtype.kind == "f" else value.tolist()

    record = {key: listed(value) for key, value in params.items() if key != "drift"}
    record["drift"] = {str(temp): {"table_hz": listed(entry["table_hz"])} for temp, entry in params["drift"].items()}
    (workdir / "model_params.json").write_text(json.dumps(record, indent=1))

    # block figures
    gains = params["kvco_hz_per_v"]
    print(f"icp_eff_ua = {params['icp_eff_a'] * 1e6:.3f}")
    print(f"icp_up_ua = {params['icp_up_a'] * 1e6:.3f}")
    print(f"icp_down_ua = {params['icp_down_a'] * 1e6:.3f}")
    print(f"r_kohm = {params['r_ohm'] * 1e-3:.3f}")
    print(f"c1_pf = {params['c1_f'] * 1e12:.3f}")
    print(f"c2_pf = {params['c2_f'] * 1e12:.4f}")
    print(f"lpf_fit_error_pct = {params['lpf_fit_error_pct']:.4f}")
    print(f"vmid_v = {params['vmid_v']:.4f}")
    print(f"bias_startup_us = {params['bias_startup_s'] * 1e6:.3f}")
    print(f"vco_lag_low_ns = {params['vco_lag_by_vctl_s'][0] * 1e9:.3f}")
    print(f"vco_lag_high_ns = {params['vco_lag_by_vctl_s'][1] * 1e9:.3f}")
    print(f"kvco_min_mhz_per_v = {np.nanmin(gains) * 1e-6:.1f}")
    print(f"kvco_max_mhz_per_v = {np.nanmax(gains) * 1e-6:.1f}")

    # bandwidth and margin
    cases = gain_cases(params, rtl)
    if not cases:
        print("model bench: no band reaches any target inside the vctl window", file=sys.stderr)
        return 1
    results = []
    with open(workdir / "model_cases.txt", "w") as table:
        table.write("ratio band vctl_v segment kvco_mhz_per_v fc_mhz pm_deg\n")
        for ratio, band, v_lock, segment, kvco in cases:
            fc, pm = loop.crossover(dict(params, vco_lag_s=blocks.lag_at(params, v_lock)), ratio, kvco)
            results.append((fc, pm))
            table.write(f"{ratio:5.1f} {band:4d} {v_lock:6.3f} {segment:7d} {kvco * 1e-6:14.1f} {fc * 1e-6:6.3f} {pm:6.2f}\n")
    fcs = np.array([fc for fc, _ in results])
    pms = np.array([pm for _, pm in results])
    print(f"bw_mhz = {fcs.min() * 1e-6:.4f}")
    print(f"bw_mhz = {fcs.max() * 1e-6:.4f}")
    print(f"pm_deg = {pms.min():.3f}")

    # drift margin
    drift = drift_cases(params, rtl)
    with open(workdir / "model_drift.txt", "w") as table:
        table.write("ratio cal_temp run_temp band margin_pct\n")
        for ratio, cal_temp, run_temp, band, margin in drift:
            table.write(f"{ratio:5.1f} {cal_temp:8d} {run_temp:8d} {band:4d} {margin:8.2f}\n")
    print(f"drift_margin_pct = {min(case[-1] for case in drift):.3f}")

    # lock from reset
    times = {ratio: startup.lock_time(params, ratio, rtl) for ratio in RATIOS}
    with open(workdir / "model_lock.txt", "w") as table:
        table.write("ratio band lock_us\n")
        for ratio, seconds in times.items():
            table.write(f"{ratio:5.1f} {startup.search_band(params, ratio, rtl):4d} {seconds * 1e6:8.3f}\n")
    failed = [ratio for ratio, seconds in times.items() if not math.isfinite(seconds)]
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    if failed:
        print(f"model bench: ratio {failed[0]} does not lock before the time-out", file=sys.stderr)
        return 1
    print(f"lock_us = {max(times.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
