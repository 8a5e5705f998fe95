# ------------------------------------------------------------------------------
# bench_record.py     per-test results of the filter benches
# ------------------------------------------------------------------------------

import functools
import json
import os

import cocotb


def record(name, failed, unknowns):
    """Append one test's counts to the file that run_logic.py sums."""
    path = os.environ.get("DEGLITCH_RESULTS")
    if path:
        with open(path, "a") as results:
            results.write(json.dumps({"test": name, "failed_checks": failed, "unknowns": unknowns}) + "\n")


def bench_test(bench_class):
    """cocotb test decorator: runs body(bench) on a fresh bench_class and records its counts."""
    def decorate(body):
        @functools.wraps(body)
        async def test(dut):
            bench = bench_class(dut, body.__name__)
            try:
                await body(bench)
            finally:
                record(bench.name, bench.failed, bench.unknowns)
            assert bench.failed == 0, f"{bench.failed} failed checks, {bench.unknowns} unknown"

        return cocotb.test(test)

    return decorate
