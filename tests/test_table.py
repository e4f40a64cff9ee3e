import pytest

from kanrex import table

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ILIM = "limiter current with VOUT held at 1.3 V"
IQ = ("current of bias network, limiter and detector with VOUT held at 1.2 V and no RF, "
      "from a transient")


def write_run(folder, lines, values):
    (folder / "table.md").write_text(HEADER + "".join(lines))
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(values))


def test_figures_by_corner_and_status(tmp_path, capsys):
    write_run(tmp_path, [f"| {ILIM} | at most 0.2 | 0.07 | uA | ff_0c | 0.05 | 0.07 | met on the schematic |\n"],
              ["ilim,ss_70c,0.05,uA,schematic\n", "ilim,ff_0c,0.07,uA,schematic\n"])
    table.main(tmp_path)
    out = capsys.readouterr().out
    assert "| ss_70c | ff_0c |" in out
    assert "| ilim | <= 0.2 uA | 0.05 | 0.07 | met on the schematic |" in out
    assert "| model_span | >= 8 dB |  |  | not run here, pending |" in out


def test_failed_simulation_fails(tmp_path, capsys):
    write_run(tmp_path, [f"| {ILIM} | at most 0.2 | 0.06 | uA | tt_27c | 0.06 | 0.06 | met on the schematic |\n",
                         f"| {IQ} | at most 0.5 |  |  |  |  |  | not measured |\n"],
              ["ilim,tt_27c,0.06,uA,schematic\n"])
    with pytest.raises(SystemExit) as raised:
        table.main(tmp_path)
    assert raised.value.code == 1
    assert "| iq | <= 0.5 uA |  | not measured |" in capsys.readouterr().out


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        table.main(tmp_path)
    (tmp_path / "table.md").write_text("no table here\n")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit):
        table.main(tmp_path)


def test_pending_rows_are_read_from_the_list(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("kanrex:spec:pce433  reason of three words\nlayout_rect  not drawn yet\n")
    assert table.pending_rows(listed) == {"pce433"}


MAIN = "whole macro, 433 MHz, -13 dBm delivered, 100 kOhm \\|\\| 20 pF: output voltage"


def test_rows_with_escaped_pipes_and_shared_text(tmp_path, capsys):
    write_run(tmp_path, [f"| {MAIN} | at least 1 | 1.37 | V | tt_27c | 1.37 | 1.37 | met on the schematic |\n",
                         f"| {MAIN} | at least 1 | 0.9 | V | ss_0c | 0.9 | 1.37 | missed on the schematic |\n"],
              ["main_tt,tt_27c,1.37,V,schematic\n", "main,tt_27c,1.37,V,schematic\n",
               "main,ss_0c,0.9,V,schematic\n"])
    table.main(tmp_path)
    out = capsys.readouterr().out
    assert "| main_tt | >= 1 V | 1.37 |  | met on the schematic |" in out
    assert "| main | >= 1 V | 1.37 | 0.9 | missed on the schematic |" in out


def test_rows_from_several_folders(tmp_path, capsys):
    first, second = tmp_path / "ilim", tmp_path / "iq"
    first.mkdir()
    second.mkdir()
    write_run(first, [f"| {ILIM} | at most 0.2 | 0.06 | uA | tt_27c | 0.06 | 0.06 | met on the schematic |\n"],
              ["ilim,tt_27c,0.06,uA,schematic\n"])
    write_run(second, [f"| {IQ} | at most 0.5 | 0.21 | uA | tt_27c | 0.21 | 0.21 | met on the schematic |\n"],
              ["iq,tt_27c,0.21,uA,schematic\n"])
    table.main(first, second)
    out = capsys.readouterr().out
    assert "| ilim | <= 0.2 uA | 0.06 | met on the schematic |" in out
    assert "| iq | <= 0.5 uA | 0.21 | met on the schematic |" in out


def test_table_line_with_a_missing_cell_fails(tmp_path):
    write_run(tmp_path, [f"| {ILIM} | at most 0.2 | 0.06 | uA | tt_27c | met on the schematic |\n"], [])
    with pytest.raises(SystemExit):
        table.main(tmp_path)


def test_pending_reasons(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("kanrex:spec:coldstart  at ss_0c VOUT is 0.79 V\nmodel  not built yet\n")
    assert table.pending_reasons(listed) == {"coldstart": "at ss_0c VOUT is 0.79 V"}
