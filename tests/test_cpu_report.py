import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import cpu_report  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_the_last_rusage_line_of_each_run(tmp_path):
    report = tmp_path / "kinbeat" / "report.json"
    write(report, json.dumps({"verdict": "OPEN"}))
    spec = tmp_path / "kinbeat" / "spec"
    # rusage counts from the start of ngspice, so only the last line of a log counts
    write(spec / "trim" / "tt" / "run.log", "Circuit: x\nTotal elapsed time (seconds) = 10.5 \n"
                                            "Total elapsed time (seconds) = 30.0 \n")
    write(spec / "trim" / "ss_cold" / "run.log", "Circuit: x\nTotal CPU time (seconds) = 70.000 \n")
    write(spec / "count" / "tt" / "search.log", "Circuit: x\nTotal elapsed time (seconds) = 5 \n")
    write(spec / "count" / "tt" / "count.log", "Circuit: x\nTotal elapsed time (seconds) = 400 \n")
    groups, unread = cpu_report.report_groups(str(report))
    assert groups == {"spec/trim": (2, 100.0), "spec/count": (2, 405.0)}
    assert unread == []


def test_lists_a_run_that_printed_no_run_time(tmp_path, capsys):
    report = tmp_path / "kinbeat" / "report.json"
    write(report, json.dumps({"verdict": "FAIL"}))
    crashed = tmp_path / "kinbeat" / "spec" / "idd" / "ff_hot" / "run.log"
    write(crashed, "Circuit: kinbeat idd bench\nError: no such vector\n")
    write(tmp_path / "kinbeat" / "spec" / "idd" / "ff_hot" / "command.log", "error: something else\n")
    groups, unread = cpu_report.report_groups(str(report))
    assert groups == {}
    assert unread == [str(crashed)]
    assert cpu_report.main([str(report)]) == 0
    assert "no run time in" in capsys.readouterr().out


def test_fails_on_a_missing_report(tmp_path):
    assert cpu_report.main([str(tmp_path / "missing" / "report.json")]) == 1
    assert cpu_report.main([]) == 1
