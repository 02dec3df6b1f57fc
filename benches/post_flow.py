"""Slacks and violation counts of the routed sequencer from the reports that flow/run_flow.sh leaves."""

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

STAGE_FOLDER = "ihp-sg13g2/unapa28_seq/base"
CORNERS = ("slow", "fast")

# OpenSTA gives 1e30 where no path is timed, far above any real slack.
LARGEST_SLACK_NS = 1e3


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path.read_text(errors="replace")


def one_line(text, pattern, path):
    """The one match of pattern (anchored to a whole line) in text."""
    found = re.findall(rf"^{pattern}\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one line matching '{pattern}', found {len(found)}")
    return found[0]


def slack(text, name, path):
    value = one_line(text, rf"{name} = (\S+)", path)
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"{path}: {name} '{value}' is not a number") from None
    if not math.isfinite(number) or abs(number) > LARGEST_SLACK_NS:
        raise MeasureError(f"{path}: {name} {value} means no path was timed")
    return number


def sta_slacks(path, corner):
    """Worst setup and hold slack (ns) from the report of flow/sta.tcl at one corner."""
    text = read(path)
    found = one_line(text, r"corner (\S+)", path)
    if found != corner:
        raise MeasureError(f"{path}: report of corner {found}, expected {corner}")
    if one_line(text, r"check_setup = (\S+)", path) != "clean":
        raise MeasureError(f"{path}: check_setup found unconstrained or unclocked points")
    return slack(text, "setup_slack_ns", path), slack(text, "hold_slack_ns", path)


def route_violations(log_path, report_path):
    """The detailed router's last violation count, which its report must repeat entry by entry."""
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", read(log_path), flags=re.MULTILINE)
    if not counts:
        raise MeasureError(f"{log_path}: no violation count")
    if not counts[-1].isdigit():
        raise MeasureError(f"{log_path}: violation count '{counts[-1]}' is not a whole number")
    count = int(counts[-1])
    entries = len(re.findall(r"^\s*violation type:", read(report_path), flags=re.MULTILINE))
    if entries != count:
        raise MeasureError(f"{report_path}: {entries} entries against {count} in {log_path}")
    return count


def drc_violations(folder, log_path):
    """Items in the one result database of the kit's DRC run, which must agree with the
    verdict that the runner logged."""
    log = read(log_path)
    if "KLayout DRC Check Passed" in log:
        passed = True
    elif "KLayout DRC Check Failed" in log:
        passed = False
    else:
        raise MeasureError(f"{log_path}: the DRC run gave no verdict")
    databases = sorted(Path(folder).glob("*.lyrdb"))
    if len(databases) != 1:
        raise MeasureError(f"{folder}: expected one DRC result database, found {len(databases)}")
    try:
        root = ElementTree.parse(databases[0]).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"{databases[0]}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasureError(f"{databases[0]}: no items section")
    count = len(items.findall("item"))
    if passed != (count == 0):
        raise MeasureError(f"{databases[0]}: {count} items against the verdict in {log_path}")
    return count


def figures(folder):
    folder = Path(folder)
    logs = folder / "logs" / STAGE_FOLDER

    # The final report step runs last, so its closing line shows that the flow went through.
    if "Elapsed time:" not in read(logs / "6_report.log"):
        raise MeasureError(f"{logs / '6_report.log'}: the flow stopped before its final report")

    printed = {}
    for corner in CORNERS:
        setup, hold = sta_slacks(folder / f"sta_{corner}.rpt", corner)
        printed[f"setup_{corner}_ns"] = setup
        printed[f"hold_{corner}_ns"] = hold
        printed[f"slack_{corner}_ns"] = min(setup, hold)

    route = route_violations(logs / "5_2_route.log", folder / "reports" / STAGE_FOLDER / "5_route_drc.rpt")
    drc = drc_violations(folder / "drc", folder / "drc.log")
    printed["route_violations"] = route
    printed["drc_violations"] = drc
    printed["violations"] = route + drc
    return [], printed


def main(argv=("post_flow.py",)):
    return measure.run_post(figures, list(argv), "usage: python3 benches/post_flow.py [FLOW_FOLDER]")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
