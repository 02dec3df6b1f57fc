import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import overdrive  # noqa: E402
from measure import MeasureError  # noqa: E402


def row(corner, pin, vcb_drv, mos=1.2):
    return dict(corner=corner, pin_dbm=pin, vcb_out_max_v=3.0, vcb_drv_max_v=vcb_drv, mos_max_v=mos)


def test_safe_drive_stops_at_the_first_level_over_a_limit_in_either_order():
    rows = [row("tt", 2, 3.0), row("ff_cold", 2, 3.2), row("tt", 5, 3.5), row("ff_cold", 5, 3.81),
            row("tt", 8, 3.7), row("ff_cold", 8, 3.7)]
    assert overdrive.safe_drive(rows, ["tt", "ff_cold"]) == 2
    assert overdrive.safe_drive(rows[::-1], ["tt", "ff_cold"]) == 2
    rows[3]["vcb_drv_max_v"] = 3.79
    assert overdrive.safe_drive(rows, ["tt", "ff_cold"]) == 8


def test_safe_drive_reads_the_mos_rule_and_none_is_none():
    rows = [row("tt", 2, 3.0, mos=1.33)]
    assert overdrive.safe_drive(rows, ["tt"]) is None


def test_safe_drive_needs_every_corner():
    with pytest.raises(MeasureError):
        overdrive.safe_drive([row("tt", 2, 3.0)], ["tt", "ss_hot"])
