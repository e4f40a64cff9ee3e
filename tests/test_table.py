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


def test_escaped_pipes_stay_in_their_cell(tmp_path, capsys):
    about = ("output voltage 10 us after RF starts with every node at 0 V, -10 dBm available from "
             "50 Ohm, 100 kOhm || 20 pF, each band")
    escaped = about.replace("|", "\\|")
    write_run(tmp_path, [f"| {escaped} | at least 1 | 1.09 | V | tt_27c band=1.0 | 1.09 | 1.09 | met on the schematic |\n"],
              ["coldstart,tt_27c band=1.0,1.09,V,schematic\n"])
    assert table.read_table(tmp_path / "table.md")[about]["Status"] == "met on the schematic"
    table.main(tmp_path)
    assert "| coldstart | >= 1 V | 1.09 | met on the schematic |" in capsys.readouterr().out


def test_short_table_line_fails(tmp_path):
    (tmp_path / "table.md").write_text(HEADER + "| limiter current | at most 0.2 | 0.07 |\n")
    with pytest.raises(SystemExit):
        table.read_table(tmp_path / "table.md")


def test_pending_reasons(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("kanrex:spec:coldstart  at ss_0c VOUT is 0.79 V\nmodel  not built yet\n")
    assert table.pending_reasons(listed) == {"coldstart": "at ss_0c VOUT is 0.79 V"}
