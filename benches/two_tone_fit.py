#!/usr/bin/env python3
"""Post step of the two-tone deck: the input IIP3 from the levels it printed in run.log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parent.parent))

from culvert import two_tone  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"{log} does not exist")
    text = log.read_text(errors="replace")
    if "no reading" in text:
        sys.exit("the deck printed no reading at some level, because the bias reference current was off")
    readings = two_tone.parse(text.splitlines())
    if len(readings) < 2:
        sys.exit(f"{log} holds {len(readings)} two_tone readings")
    result = two_tone.intercept(readings)
    print(f"iip3_transistor_dbm = {result.iip3_dbm:.3f}")
    print(f"iip3_spread_db = {result.spread_db:.3f}")
    print(f"levels_used = {len(result.levels_dbm)}")
    print(f"lowest_level_used_dbm = {min(result.levels_dbm):g}")
    print(f"highest_level_used_dbm = {max(result.levels_dbm):g}")
    for index, (tone, product) in enumerate(zip(result.tone_slopes, result.product_slopes)):
        print(f"tone_slope_{index} = {tone:.4f}")
        print(f"product_slope_{index} = {product:.4f}")


if __name__ == "__main__":
    main()
