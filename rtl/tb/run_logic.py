#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_logic.py    filter benches on Icarus
# ------------------------------------------------------------------------------

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

BENCH = Path(__file__).resolve().parent
RTL   = BENCH.parent
ROOT  = RTL.parent
SEED  = 1
RESET = "reset_leaves_no_unknowns"

# (top level, cocotb module, sources)
BENCHES = (
    ("deglitch", "deglitch_bench", ["deglitch.sv"]),
    ("filter2",  "filter2_bench",  ["deglitch.sv", "enable_sequence.sv", "filter2.sv"]),
)


def stop(message):
    print(f"run_logic: {message}", file=sys.stderr)
    sys.exit(1)


def build_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "logic_build"
    return ROOT / "build" / "sim_logic"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(folder, toplevel, module, sources, checks, results):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        stop("cocotb is not installed (pip install cocotb)")

    sys.path.insert(0, str(BENCH))

    # The runner ends the process on a missing simulator or a simulator error
    # and raises on a build error. All are caught so that a bench that could
    # not run says so.
    try:
        runner = get_runner("icarus")
        runner.build(sources=[RTL / source for source in sources], hdl_toplevel=toplevel,
                     build_dir=folder, always=True, log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
        stop(f"Icarus build failed ({error}), see {folder / 'build.log'}")

    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=folder,
                    test_dir=folder, seed=SEED, results_xml=str(results),
                    extra_env={"DEGLITCH_RESULTS": str(checks)},
                    log_file=folder / "sim.log")
    except (Exception, SystemExit) as error:
        if not results.is_file():
            stop(f"simulation failed ({error}), see {folder / 'sim.log'}")
    if not results.is_file():
        stop(f"simulation left no results, see {folder / 'sim.log'}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def failed_tests(results):
    try:
        root = ElementTree.parse(results).getroot()
    except (OSError, ElementTree.ParseError) as error:
        stop(f"cannot read {results}: {error}")

    names = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        names[case.get("name")] = failed
    if not names:
        stop(f"{results} lists no test")
    return names


def read_checks(checks):
    records = {}
    if checks.is_file():
        for line in checks.read_text().splitlines():
            record = json.loads(line)
            records[record["test"]] = record
    return records


def run_bench(folder, toplevel, module, sources):
    folder.mkdir(parents=True, exist_ok=True)
    checks  = folder / "checks.jsonl"
    results = folder / "results.xml"
    for stale in (checks, results):
        stale.unlink(missing_ok=True)

    simulate(folder, toplevel, module, sources, checks, results)
    tests   = failed_tests(results)
    records = read_checks(checks)

    # A test that failed without a failed check (an exception, a missing
    # record) still counts once.
    failures = 0
    for name, failed in tests.items():
        failed_checks = records.get(name, {}).get("failed_checks", 0)
        failures += failed_checks if failed_checks else int(failed)

    if RESET not in records:
        stop(f"{toplevel}: {RESET} did not run, see {folder / 'sim.log'}")
    reset_unknowns = sum(record["unknowns"] for record in records.values())

    print(f"logic bench {toplevel}: {len(tests)} tests, {sum(tests.values())} failed, "
          f"{failures} failures, {reset_unknowns} unknowns, log in {folder / 'sim.log'}",
          file=sys.stderr)
    return failures, reset_unknowns


# Figures are printed only once every bench has run, so a bench that could not
# run leaves both rows without a figure.
def main():
    totals = [run_bench(build_folder() / toplevel, toplevel, module, sources)
              for toplevel, module, sources in BENCHES]
    print(f"failures = {sum(failures for failures, _ in totals)}")
    print(f"reset_unknowns = {sum(unknowns for _, unknowns in totals)}")


if __name__ == "__main__":
    main()
