import sys
from pathlib import Path

import pytest

import toggle_rate
from toggle_rate import SearchError

CASES = Path(__file__).resolve().parent / "cases"


def sample_log(slot=250.0, failed=0, slack=100.0, delay=30.0):
    lines = [f"slot_ns = {slot:.10e}", f"failed_edges = {failed:.10e}"]
    if failed == 0:
        lines += [f"delay_ns = {delay:.10e}", f"slack_ns = {slack:.10e}"]
    return "\n".join(lines) + "\n"


def run_folder(folder, logs, judged):
    for number, text in enumerate(logs, start=1):
        sample = folder / "spec" / "yield" / f"ss_cold_wcs_half_ns_250_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(text)
    rows = ["row,where,value,unit,netlist"]
    rows += [f"yield_edges,ss_cold_wcs half_ns=250 sample {number},{value},edges,schematic"
             for number, value in enumerate(judged, start=1)]
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def read(folder, samples=2, rate=2):
    return toggle_rate.read_run(folder, "ss_cold_wcs", samples, 0.45, rate)


def test_half_period_of_rate():
    assert toggle_rate.half_ns(2) == 250
    assert toggle_rate.half_ns(8) == 62.5


def test_figures_of_a_real_log():
    assert toggle_rate.figures(CASES / "yield_run.log") == {
        "slot_ns": 250.0, "failed_edges": 0.0, "delay_ns": 37.61065, "slack_ns": 180.0193}


@pytest.mark.parametrize("first, second", [((40.0, 30.0), (12.0, 35.0)), ((12.0, 35.0), (40.0, 30.0))])
def test_least_slack_and_worst_delay_in_either_order(tmp_path, first, second):
    logs = [sample_log(slack=first[0], delay=first[1]), sample_log(slack=second[0], delay=second[1])]
    run = read(run_folder(tmp_path, logs, [0, 0]))
    assert run.passed
    assert run.result() == "every edge followed, least slack 12.0 ns, worst delay 35.00 ns"


@pytest.mark.parametrize("counts", [(0, 3), (3, 0)])
def test_one_failing_sample_fails_the_run_in_either_order(tmp_path, counts):
    run = read(run_folder(tmp_path, [sample_log(failed=count) for count in counts], list(counts)))
    assert not run.passed
    assert run.result() == "3 edges did not follow, in 1 of 2 samples"


DAMAGE = {
    "missing sample": ([sample_log()], [0]),
    "no figure": (["slot_ns = 2.5000000000e+02\n", sample_log()], [0]),
    "garbled count": ([sample_log().replace("0.0000000000e+00", "abc"), sample_log()], [0, 0]),
    "fractional count": ([sample_log(failed=1.5), sample_log()], [1.5, 0]),
    "printed twice": ([sample_log() + "failed_edges = 0.0\n", sample_log()], [0, 0]),
    "period not applied": ([sample_log(slot=500.0), sample_log(slot=500.0)], [0, 0]),
    "signoff disagrees": ([sample_log(failed=3), sample_log()], [0, 0]),
    "no delay figures": (["slot_ns = 2.5e+02\nfailed_edges = 0.0\n", sample_log()], [0, 0]),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_runs_fail(tmp_path, damage):
    logs, judged = DAMAGE[damage]
    with pytest.raises(SearchError):
        read(run_folder(tmp_path, logs, judged))


def test_run_without_values_table_fails(tmp_path):
    folder = run_folder(tmp_path, [sample_log(), sample_log()], [0, 0])
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(SearchError):
        read(folder)


@pytest.mark.parametrize("limit, answer", [(8, 8), (7.9, 6.4), (16, 16), (2, 2), (40, 40), (1.9, None)])
def test_search_known_answer(limit, answer):
    asked = []

    def judge(rate):
        asked.append(rate)
        return rate <= limit

    assert toggle_rate.search(toggle_rate.RATES_MHZ, judge) == answer
    assert len(asked) <= toggle_rate.most_steps(len(toggle_rate.RATES_MHZ))


def test_search_stops_on_a_failed_run():
    def judge(rate):
        raise SearchError("no figure")

    with pytest.raises(SearchError):
        toggle_rate.search(toggle_rate.RATES_MHZ, judge)


FAKE_SIGNOFF = """#!{python}
import sys
from pathlib import Path

args = sys.argv[1:]
out = Path(args[args.index("--out") + 1])
samples = int(args[args.index("--samples") + 1])
half = [float(item.split("=")[1]) for item in args if item.startswith("half_ns=")][0]
failed = 0 if half >= {slowest} else 2
rows = ["row,where,value,unit,netlist"]
for number in range(1, samples + 1):
    folder = out / "spec" / "yield" / f"sample_{{number}}"
    folder.mkdir(parents=True)
    text = f"slot_ns = {{half}}\\nfailed_edges = {{failed}}\\n"
    if failed == 0:
        text += "delay_ns = 40.0\\nslack_ns = 10.0\\n"
    (folder / "run.log").write_text(text if {prints} else "")
    rows.append(f"yield_edges,x sample {{number}},{{failed}},edges,schematic")
(out / "spec" / "values.csv").write_text("\\n".join(rows) + "\\n")
sys.exit(1 if failed else 0)
"""


def fake_signoff(tmp_path, prints=True):
    path = tmp_path / "signoff"
    path.write_text(FAKE_SIGNOFF.format(python=sys.executable, slowest=62.5, prints=prints))
    path.chmod(0o755)
    return str(path)


def test_command_finds_the_highest_rate(tmp_path, capsys):
    arguments = ["--out", str(tmp_path / "out"), "--signoff", fake_signoff(tmp_path), "--corners", "ss_cold_wcs,fs_cold",
                 "--vddl", "0.45", "--samples", "2"]
    assert toggle_rate.main(arguments) == 0
    table = (tmp_path / "out" / "toggle.md").read_text()
    assert "| 0.45 | 8 MHz | 62.5 |" in table
    assert "| ss_cold_wcs | 2 | 0.45 | 10 | 4 edges did not follow, in 2 of 2 samples |" in table


def test_command_fails_when_a_run_prints_no_figure(tmp_path):
    arguments = ["--out", str(tmp_path / "out"), "--signoff", fake_signoff(tmp_path, prints=False), "--vddl", "0.45",
                 "--samples", "2"]
    assert toggle_rate.main(arguments) != 0
    assert not (tmp_path / "out" / "toggle.md").exists()
