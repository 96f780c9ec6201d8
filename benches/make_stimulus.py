"""Types out conversion_stimulus.sp, the pin sources and drivers of the conversion bench, from its frame plan."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from column_tally import stimulus  # noqa: E402


def main():
    plan_path = ROOT / "tests" / "cases" / "conversion_frames.toml"
    plan = stimulus.load(plan_path)
    lines = ["* conversion bench stimulus, typed out by make_stimulus.py from tests/cases/conversion_frames.toml", "",
             "* pin sources", *stimulus.deck_lines(plan), "", "* source resistances onto the pins", *stimulus.pin_drivers(), ""]
    target = Path(__file__).with_name("conversion_stimulus.sp")
    target.write_text("\n".join(lines))
    print(f"wrote {target}: {len(plan.frames)} frames after the power-up wait, MACs {[plan.mac(index) for index in range(len(plan.frames))]}")


if __name__ == "__main__":
    main()
