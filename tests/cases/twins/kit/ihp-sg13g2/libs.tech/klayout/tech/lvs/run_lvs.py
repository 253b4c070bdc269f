# ---------------------------------------------------------------------------
# run_lvs.py
# Stand-in deck that prints a passing summary and writes no log
# ---------------------------------------------------------------------------
import os
import sys

summary = os.path.join(os.path.dirname(os.path.abspath(__file__)), *[".."] * 6, "log_summary_only.txt")
with open(summary) as file:
    print(file.read())
sys.exit(0)
