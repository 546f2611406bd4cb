"""The model's gain at tt against its clean value, for the planted mirror fault."""

import os
import re
import subprocess
import sys

from arlet.errors import MeasurementError

# The model bench is deterministic at tt, so the tolerance covers only the
# rounding of the clean gain. The mirror fault moves it by about 0.8 dB.
CLEAN_GAIN_DB = 11.69
TOLERANCE_DB = 0.3
FOLDER = os.path.join("build", "model_check")


def model_gain_db(log):
    try:
        with open(log) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasurementError(f"{log} is missing") from None
    found = re.findall(r"^gain_model_db = (\S+)$", text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{log} prints gain_model_db {len(found)} times, not once")
    return float(found[0])


def main():
    command = ["signoff", "sim", "signoff/arlet.toml", "model", "--corner", "tt",
               "--samples", "0", "-j", "1", "--out", FOLDER]
    subprocess.run(command, check=False, timeout=3600, stdout=subprocess.DEVNULL)
    gain = model_gain_db(os.path.join(FOLDER, "spec", "model", "tt", "command.log"))
    moved = gain - CLEAN_GAIN_DB
    print(f"model gain {gain:.3f} dB at tt, {moved:+.3f} dB from its clean {CLEAN_GAIN_DB} dB")
    if abs(moved) > TOLERANCE_DB:
        print(f"model gain moved by more than {TOLERANCE_DB} dB")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(2)
