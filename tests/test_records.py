# ============================================================================
# test_records.py   record tables from bench logs
# ============================================================================

import pytest

from ammeter import records


def write(path, text):
    path.write_text(text)
    return path


def test_figures_land_in_their_own_column(tmp_path):
    first = write(tmp_path / "tt_1n.log", "zero_mv = 0.49\nstep_1_mv = 401.5\nnoise\n")
    second = write(tmp_path / "ss_cold_1n.log", "step_1_mv = 380.25\nzero_mv = 1.8\n")
    table = records.figures_table([first, second], ["step_1_mv", "zero_mv"])
    lines = table.splitlines()
    assert lines[0] == "| Figure | tt_1n | ss_cold_1n |"
    assert lines[2] == "| step_1_mv | 401.5 | 380.2 |"
    assert lines[3] == "| zero_mv | 0.49 | 1.8 |"


def test_missing_figure_fails(tmp_path):
    log = write(tmp_path / "tt.log", "zero_mv = 0.49\n")
    with pytest.raises(records.RecordError):
        records.figures_table([log], ["zero_mv", "step_1_mv"])


def test_garbled_figure_fails(tmp_path):
    log = write(tmp_path / "tt.log", "zero_mv = 0.4.9\n")
    with pytest.raises(records.RecordError):
        records.read_figures(log)
    log = write(tmp_path / "ff.log", "zero_mv = nan\n")
    with pytest.raises(records.RecordError):
        records.read_figures(log)


def test_missing_log_fails(tmp_path):
    assert records.main(["figures:zero_mv", str(tmp_path / "out.md"), str(tmp_path / "none.log")]) == 1


HEADER = "| Row | Limit | Worst |\n|---|---|---|\n"


def test_row_tables_merge_under_one_header(tmp_path):
    first = write(tmp_path / "a.md", HEADER + "| loop | 55 | 60 |\n")
    second = write(tmp_path / "b.md", HEADER + "| bias | 10 | 0.7 |\n")
    table = records.rows_table([first, second]).splitlines()
    assert table == ["| Row | Limit | Worst |", "|---|---|---|", "| loop | 55 | 60 |", "| bias | 10 | 0.7 |"]


def test_row_tables_with_other_columns_fail(tmp_path):
    first = write(tmp_path / "a.md", HEADER + "| loop | 55 | 60 |\n")
    second = write(tmp_path / "b.md", "| Row | Worst |\n|---|---|\n| bias | 0.7 |\n")
    with pytest.raises(records.RecordError):
        records.rows_table([first, second])


def test_empty_row_table_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.rows_table([write(tmp_path / "a.md", HEADER)])
