import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import rf  # noqa: E402
from lna.bench import DiffBench  # noqa: E402
from lna.spice import SimulationError  # noqa: E402

# default codes, where a part at tt trims
CAP = 3
BIAS = 8


def main():
    bench = DiffBench(Path(os.environ.get("SIGNOFF_DIR", ".")), Path(os.environ["SIGNOFF_HEADER"]).read_text())
    four_port = bench.sp(CAP, BIAS, "modes")
    conversion = rf.mode_conversion(four_port)
    modes = rf.mixed_mode(four_port)
    print(f"sdd21_db = {conversion.sdd21_db:.3f}")
    print(f"sdc21_db = {conversion.sdc21_db:.3f}")
    print(f"scd21_db = {conversion.scd21_db:.3f}")
    print(f"sdc21_under_sdd21_db = {conversion.sdc21_below_sdd21_db:.2f}")
    print(f"scd21_under_sdd21_db = {conversion.scd21_below_sdd21_db:.2f}")
    print(f"conversion_under_sdd21_db = {min(conversion.sdc21_below_sdd21_db, conversion.scd21_below_sdd21_db):.2f}")
    print(f"mu_cm_load = {rf.least_mu(modes.common, 'load').value:.4f}")
    print(f"mu_cm_source = {rf.least_mu(modes.common, 'source').value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rf.RFError, OSError) as error:
        print(f"modes bench failed: {error}", file=sys.stderr)
        sys.exit(1)
