import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

specification = importlib.util.spec_from_file_location("violations", ROOT / "flow" / "violations.py")
violations = importlib.util.module_from_spec(specification)
specification.loader.exec_module(violations)


def test_density_rules_counted_apart():
    counted, density = violations.drc_violations(CASES / "6_drc.lyrdb", CASES / "6_drc_count.rpt")
    assert (counted, density) == (1, 1)


def test_count_disagreeing_with_report_fails(tmp_path):
    shutil.copy(CASES / "6_drc.lyrdb", tmp_path)
    (tmp_path / "6_drc_count.rpt").write_text("3\n")
    with pytest.raises(violations.ReportError):
        violations.drc_violations(tmp_path / "6_drc.lyrdb", tmp_path / "6_drc_count.rpt")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(violations.ReportError):
        violations.route_violations(tmp_path / "5_route_drc.rpt")


def test_unparsed_route_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("something else\n")
    with pytest.raises(violations.ReportError):
        violations.route_violations(report)
