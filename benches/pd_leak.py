# ==============================================================================
# pd_leak.py  refuse a power-down run that ngspice did not solve
# ==============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from uvtau import benchdata  # noqa: E402


# The deck prints the figure itself. A sweep point that ngspice reached by a
# transient op would still print one, so the log is checked here.
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pd_leak: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        benchdata.check_log_converged(os.path.join(folder, "run.log"))
    except benchdata.BenchDataError as error:
        print(f"pd_leak: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
