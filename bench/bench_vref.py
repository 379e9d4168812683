"""Wall time of the VREF sweep (one ngspice session per corner, corners concurrent).
Prints figures only; no pass/fail."""
import sys
import time

import numpy as np

from fractionswing.design import vref as V


def main() -> int:
    vrefs = list(np.round(np.arange(0.9, 1.801, 0.05), 3))
    for corners, temps in ((("tt",), (25,)), (("tt", "ss", "ff"), (25,)), (("tt", "ss", "ff"), (-40, 25, 125))):
        t0 = time.time()
        V.sweep(corners, vrefs, temps, tag="bench")
        dt = time.time() - t0
        n = len(vrefs) * len(temps)
        print(f"vref sweep: corners={','.join(corners)} temps={len(temps)} points/corner={n} "
              f"wall={dt:.1f} s ({dt / n * 1000:.0f} ms per point per corner)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
