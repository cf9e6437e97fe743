#!/usr/bin/env python3
# =============================================================================
# bench.py             logic bench: closed-loop cases and reset test
# =============================================================================
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "atilt_ctrl.sv"
HERE = ROOT / "tests" / "logic"


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        fail(f"reset test printed no single '{name}' line")
    return int(found[0])


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------
def reset_test(work):
    binary = work / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RTL), str(HERE / "reset_tb.sv")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    samples = figure(run.stdout, "reset_samples")
    if samples == 0 or figure(run.stdout, "reset_lock_samples") == 0:
        fail("reset test sampled nothing or never reached lock")
    if figure(run.stdout, "reset_en_samples") != 0:
        fail("en was high while rst_n was low")
    return figure(run.stdout, "unknown_outputs")


# -----------------------------------------------------------------------------
# Closed-loop cases
# -----------------------------------------------------------------------------
# The trim cases run again on a build with narrower trim limits, as the clamp
# would be set where the top codes stop the clock.
BUILDS = (
    ("default", {}, None),
    ("clamped", {"TRIM_MIN": 8, "TRIM_MAX": 53}, "^ctrl_cases\\.trim_"),
)


def closed_loop(work, name, parameters, selection):
    from cocotb_tools.runner import get_runner

    build = work / f"sim_{name}"
    results = work / f"results_{name}.xml"
    log = work / f"cases_{name}.log"
    for stale in (results, log):
        if stale.exists():
            stale.unlink()
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="atilt_ctrl", build_dir=build, always=True,
                 parameters=parameters, timescale=("1ns", "1ps"), log_file=work / f"build_{name}.log")
    runner.test(test_module="ctrl_cases", hdl_toplevel="atilt_ctrl", build_dir=build,
                test_dir=HERE, results_xml=str(results), seed=1, log_file=log,
                test_filter=selection, extra_env={"PYTHONPATH": str(HERE)})
    if not results.exists():
        fail(f"the {name} cases wrote no results")
    summary = re.findall(r"TESTS=(\d+) PASS=(\d+) FAIL=(\d+)", log.read_text())
    total = 0
    failed = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        total += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(f"{name} {case.get('name')}")
    if total == 0 or len(summary) != 1 or int(summary[0][0]) != total:
        fail(f"the {name} cases did not all run")
    for case in failed:
        print(f"logic bench: failed {case}", file=sys.stderr)
    return total, len(failed)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    unknown = reset_test(work)
    cases = failures = 0
    for name, parameters, selection in BUILDS:
        total, failed = closed_loop(work, name, parameters, selection)
        cases += total
        failures += failed
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
