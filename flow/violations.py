import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(Exception):
    pass


def route_violations(path):
    if not path.is_file():
        raise ReportError(f"{path} missing")
    lines = path.read_text().splitlines()
    entries = sum(1 for line in lines if line.startswith("violation type:"))
    boxes = sum(1 for line in lines if line.strip().startswith("bbox ="))
    if entries != boxes or (entries == 0 and any(line.strip() for line in lines)):
        raise ReportError(f"{path} not in the detailed router's format")
    return entries


def metric(path, name):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}")
    value = metrics.get(name)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path}: {name} is {value!r}")
    return value


def drc_violations(path, count_path):
    """Returns (counted, density) from the KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
        stated = int(count_path.read_text().strip())
    except (OSError, ValueError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}")
    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description") or ""
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path} has no items")
    counted = density = values = 0
    for item in items:
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise ReportError(f"{path}: unknown rule {name!r}")
        values += len(item.findall("values/value"))
        # Global density and coverage are chip rules, met by the chip's own
        # fill around the block, so they are counted apart.
        if re.search(r"density|coverage", descriptions[name], re.IGNORECASE):
            density += 1
        else:
            counted += 1
    if values != stated:
        raise ReportError(f"{path} holds {values} values, {count_path} says {stated}")
    return counted, density


def main(reports, logs):
    reports, logs = Path(reports), Path(logs)
    route = route_violations(reports / "5_route_drc.rpt")
    if route != metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"):
        raise ReportError("route report and route metric disagree")
    antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    electrical = sum(
        metric(logs / "6_report.json", f"finish__timing__drv__{name}")
        for name in ("max_slew", "max_cap", "max_fanout")
    )
    drc, density = drc_violations(reports / "6_drc.lyrdb", reports / "6_drc_count.rpt")

    print(f"route_drc = {route}")
    print(f"antenna = {antenna}")
    print(f"electrical = {electrical}")
    print(f"klayout_drc = {drc}")
    print(f"density_rules = {density}")
    print(f"violations = {route + antenna + electrical + drc}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: violations.py REPORTS LOGS")
    try:
        main(sys.argv[1], sys.argv[2])
    except ReportError as error:
        sys.exit(f"flow: {error}")
