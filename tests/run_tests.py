#!/usr/bin/env python3
# ==================================================================================================
# run_tests.py   Runs every test_ function of the Python test modules
# ==================================================================================================

import importlib
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
MODULES = ["test_measure", "test_tables", "test_generated", "test_layout", "test_figures", "test_flow_report",
           "test_model"]


def main():
    sys.path.insert(0, HERE)
    count = 0
    for name in MODULES:
        module = importlib.import_module(name)
        tests = [value for key, value in sorted(vars(module).items()) if key.startswith("test_")]
        if not tests:
            print(f"{name}: no tests found", file=sys.stderr)
            return 1
        for test in tests:
            test()
            print(f"passed  {name}.{test.__name__}")
            count += 1
    print(f"{count} passed, 0 failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
