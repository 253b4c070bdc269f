#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterise.py
# Liberty and Verilog views from ngspice runs
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from thoxchar.main import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
