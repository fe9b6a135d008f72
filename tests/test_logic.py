import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_run = load("logic_run", "rtl/tb/run.py")
flow_run = load("flow_run", "flow/run.py")

SELECTS = ("1", "5", "10", "50", "100")


def transistor_table():
    """Rows of (sel_1 .. sel_100) for codes 0 to 7, from the exp vectors of the transistor bench."""
    deck = (ROOT / "benches" / "decode.sp").read_text()
    rows = [[0] * len(SELECTS) for _ in range(8)]
    for select in SELECTS:
        assert re.search(rf"^let exp{select} = vector\(8\) \* 0$", deck, re.MULTILINE)
    for select, code in re.findall(r"^let exp(\d+)\[(\d)\] = 1$", deck, re.MULTILINE):
        rows[int(code)][SELECTS.index(select)] = 1
    return rows


def rtl_table():
    rows = []
    for line in logic_run.TABLE.read_text().splitlines():
        line = line.split("//")[0].strip()
        if line:
            assert re.fullmatch(r"[01]{5}", line)
            rows.append([int(bit) for bit in line])
    return rows


def test_rtl_table_is_the_transistor_table():
    assert rtl_table() == transistor_table()


def test_transistor_table_is_one_hot():
    rows = transistor_table()
    assert [row.index(1) for row in rows] == [0, 1, 2, 3, 4, 4, 4, 4]
    assert all(sum(row) == 1 for row in rows)


def test_check_bench_reads_the_table():
    top, bench, plusargs = logic_run.BENCHES["check"]
    assert plusargs == [f"+table={logic_run.TABLE}"]
    assert "$readmemb(table_path, table_rows)" in bench.read_text()


def test_summary_reads_counts():
    assert logic_run.summary("x\nchecks = 640\nfailures = 3\n") == (640, 3)


@pytest.mark.parametrize("text", [
    "checks = 640\n",
    "failures = 0\n",
    "checks = 640\nfailures = x\n",
    "checks = 640\nfailures = -1\n",
    "checks = 640\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "",
])
def test_summary_rejects_garbled_logs(text):
    with pytest.raises(ValueError):
        logic_run.summary(text)


TIMING_LOG = """corner slow setup 3.25 hold 1.40
corner fast setup 5.20 hold 0.53
antenna violations 2
"""


def test_timing_takes_the_worst_corner_either_way():
    assert flow_run.timing(TIMING_LOG) == (3.25, 0.53, 2)
    swapped = "corner fast setup 3.25 hold 1.40\ncorner slow setup 5.20 hold 0.53\nantenna violations 0\n"
    assert flow_run.timing(swapped) == (3.25, 0.53, 0)


@pytest.mark.parametrize("text", [
    TIMING_LOG.replace("corner fast", "corner slow"),
    TIMING_LOG.replace("antenna violations 2\n", ""),
    TIMING_LOG.replace("0.53", "nan-ish"),
    TIMING_LOG.replace("0.53", "1e+30"),
    "",
])
def test_timing_rejects_garbled_logs(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.timing(text)


ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 2.\n[INFO DRT-0199]   Number of violations = {}.\n"
VIOLATION = "  violation type: Metal Spacing\n    srcs: net1 net2\n"


def test_drc_count_reads_the_final_report(tmp_path):
    report, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    report.write_text("")
    log.write_text(ROUTE_LOG.format(0))
    assert flow_run.drc_count(report, log) == 0
    report.write_text(VIOLATION * 3)
    log.write_text(ROUTE_LOG.format(3))
    assert flow_run.drc_count(report, log) == 3


@pytest.mark.parametrize("report_text, log_text", [
    (None, ROUTE_LOG.format(0)),
    ("", "detail routing\n"),
    (VIOLATION, ROUTE_LOG.format(0)),
])
def test_drc_count_fails_without_agreeing_counts(tmp_path, report_text, log_text):
    report, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    if report_text is not None:
        report.write_text(report_text)
    log.write_text(log_text)
    with pytest.raises(flow_run.FlowError):
        flow_run.drc_count(report, log)
