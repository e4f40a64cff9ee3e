"""Known answers for the datasheet's readers, and refusals of missing or garbled inputs."""

import math

import numpy as np
import pytest

from kanrex import match, sheet
from kanrex.deck import Result

MODEL_HEADER = "corner,band,freq_hz,rload_ohm,pin_dbm,vout_v,pce_pct,source\n"
MATCH_HEADER = "corner,band,freq_hz,pav_dbm,pin_dbm,loss_db,s11_db,vout_v,hold_ua\n"


def held_result(pav_dbm, delivered_w, port_w):
    return Result("match_0_1", 0, pav_dbm, True, 1.0, delivered_w, port_w, 2e-6, True, 0.0)


def pce(vout, rload, pin_dbm):
    return 100 * vout ** 2 / rload / (1e-3 * 10 ** (pin_dbm / 10))


def raw_text(names, columns):
    """An ASCII ngspice raw file of real vectors."""
    lines = ["Title: case", "Date: none", "Plotname: case", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.12g}")
        lines += [f"\t{column[point]:.12g}" for column in columns[1:]]
    return "\n".join(lines) + "\n"


# match sweep

def test_loss_and_s11_of_a_held_run():
    # 1 mW available, 0.75 mW into the port, 0.5 mW into the pins
    found = match.point(held_result(0.0, 0.5e-3, 0.75e-3), 440e6, "tt_27c")
    assert found["loss_db"] == pytest.approx(-3.0103, abs=1e-3)
    assert found["s11_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert found["freq_hz"] == 440e6 and found["hold_ua"] == pytest.approx(2.0)


def test_swapped_port_and_pin_powers_fail():
    with pytest.raises(Exception):
        match.point(held_result(0.0, 0.75e-3, 0.5e-3), 440e6, "tt_27c")
    with pytest.raises(Exception):
        match.point(held_result(0.0, -0.5e-3, 0.75e-3), 440e6, "tt_27c")


def write_match(folder, band, rows):
    run = folder / "spec" / "match" / f"tt_27c_band_{band:.1f}"
    run.mkdir(parents=True)
    (run / "match.csv").write_text(MATCH_HEADER + "".join(rows))


def match_rows(band, count=5, loss=-2.0):
    centre = 433e6 if band == 0 else 915e6
    return [f"tt_27c,{band},{centre * (1 + 0.05 * step):g},-12,{-12 + loss},{loss},-8,1,0.5\n"
            for step in range(-(count // 2), count - count // 2)]


def test_match_sweep_is_read_by_corner_and_band(tmp_path):
    write_match(tmp_path, 0, match_rows(0))
    write_match(tmp_path, 1, match_rows(1, loss=-2.5))
    found = sheet.read_match(tmp_path)
    assert set(found) == {("tt_27c", 0), ("tt_27c", 1)}
    assert found["tt_27c", 1]["loss_db"] == pytest.approx([-2.5] * 5)
    assert found["tt_27c", 0]["freq_hz"][2] == pytest.approx(433e6)


@pytest.mark.parametrize("rows", [match_rows(0, count=3), match_rows(0, loss=1.0),
                                  [line.replace(",-8,", ",x,") for line in match_rows(0)]])
def test_short_gaining_or_garbled_match_sweep_fails(tmp_path, rows):
    write_match(tmp_path, 0, rows)
    with pytest.raises(sheet.InputError):
        sheet.read_match(tmp_path)


def test_missing_match_sweep_fails(tmp_path):
    with pytest.raises(sheet.InputError):
        sheet.read_match(tmp_path)


# signoff run

def test_sample_sigma_and_refusals():
    assert sheet.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(sheet.InputError):
        sheet.sigma([1.0])
    with pytest.raises(sheet.InputError):
        sheet.sigma([1.0, float("nan")])


def write_samples(folder, rises, broken=None):
    for index, rise in enumerate(rises, start=1):
        run = folder / "spec" / "pgood" / f"tt_27c_sample_{index}"
        run.mkdir(parents=True)
        text = f"started = 1\nrise_v = {rise}\nfall_v = {rise - 0.08}\n"
        (run / "post.log").write_text(text if index != broken else "started = 0\n")


def test_pgood_samples_are_read_in_full(tmp_path):
    write_samples(tmp_path, [0.85, 0.86, 0.87])
    rise, fall = sheet.pgood_samples(tmp_path, "tt_27c", 3)
    assert sorted(rise) == pytest.approx([0.85, 0.86, 0.87])
    assert sorted(fall) == pytest.approx([0.77, 0.78, 0.79])
    with pytest.raises(sheet.InputError):
        sheet.pgood_samples(tmp_path, "tt_27c", 30)


def test_sample_without_thresholds_fails(tmp_path):
    write_samples(tmp_path, [0.85, 0.86, 0.87], broken=2)
    with pytest.raises(sheet.InputError):
        sheet.pgood_samples(tmp_path, "tt_27c", 3)


def write_cells(folder, bench, cells, drawn):
    run = folder / "spec" / bench / "tt_27c"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("".join(f".subckt {cell} A B\n.ends\n" for cell in cells))
    netlists = folder / "netlists"
    netlists.mkdir(exist_ok=True)
    for cell in cells:
        suffix = "" if cell in drawn else ".schematic"
        (netlists / f"{cell}{suffix}.spice").write_text("* netlist\n")


def test_bench_on_a_drawn_block_is_extracted(tmp_path):
    write_cells(tmp_path, "coldstart", ["kanrex_rect", "kanrex_bank"], {"kanrex_rect"})
    write_cells(tmp_path, "ilim", ["kanrex_limiter"], {"kanrex_rect"})
    assert sheet.netlist_kind(tmp_path, "coldstart") == "extracted"
    assert sheet.netlist_kind(tmp_path, "ilim") == "schematic"
    assert sheet.netlist_kind(tmp_path, "model") == "model"
    with pytest.raises(sheet.InputError):
        sheet.netlist_kind(tmp_path, "pgood")


def test_run_without_report_or_with_garbled_values_fails(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                   "|---|---|---|---|---|---|---|---|\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nilim,tt_27c,0.06,uA,schematic\n")
    with pytest.raises(sheet.InputError):
        sheet.read_run(tmp_path)
    (tmp_path / "report.json").write_text('{"verdict": "OPEN"}')
    run = sheet.read_run(tmp_path)
    assert run.verdict == "OPEN" and run.values["ilim", "tt_27c"] == [0.06]
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nilim,tt_27c,lots,uA,x\n")
    with pytest.raises(sheet.InputError):
        sheet.read_run(tmp_path)


def test_commit_stamp(tmp_path):
    with pytest.raises(sheet.InputError):
        sheet.commit_of(tmp_path)
    (tmp_path / "commit").write_text("fatal: not a git repository\n")
    with pytest.raises(sheet.InputError):
        sheet.commit_of(tmp_path)
    (tmp_path / "commit").write_text("abc1234-dirty\n")
    assert sheet.commit_of(tmp_path) == "abc1234-dirty"


# waveforms

def test_bins_average_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    centres, means = sheet.binned(time, 2 * time / 1e-6, 4)
    assert centres == pytest.approx([0.125e-6, 0.375e-6, 0.625e-6, 0.875e-6])
    assert means == pytest.approx([0.25, 0.75, 1.25, 1.75], abs=2e-3)


def test_limiter_current_flows_into_the_limiter(tmp_path):
    run = tmp_path / "spec" / "limiter_iv" / "tt_27c"
    run.mkdir(parents=True)
    voltage = np.linspace(0, 2, 21)
    (run / "limiter_iv.raw").write_text(raw_text(["v(vout)", "i(vhold)"], [voltage, -1e-9 * voltage]))
    vout, current = sheet.read_limiter(tmp_path, ["tt_27c"])[("tt_27c")]
    assert current[-1] == pytest.approx(2e-9)
    with pytest.raises(sheet.InputError):
        sheet.read_limiter(tmp_path, ["tt_27c", "ss_0c"])


def test_truncated_waveform_fails(tmp_path):
    run = tmp_path / "spec" / "coldwave" / "tt_27c_band_0.0"
    run.mkdir(parents=True)
    time = np.linspace(0, 1e-5, 50)
    text = raw_text(["time", "v(vout)", "v(xdut.xbank.sw)"], [time, time * 1e5, time * 1.6e5])
    (run / "coldwave.raw").write_text(text[: len(text) // 2])
    with pytest.raises(sheet.InputError):
        sheet.read_coldwave(tmp_path, ["tt_27c"], bins=10)


# model sweeps

def model_line(corner="tt_27c", band=0, freq=433e6, rload=1e5, pin=-13.0, vout=1.0, source="model",
               scale=1.0):
    return (f"{corner},{band},{freq:g},{rload:g},{pin},{vout},"
            f"{scale * pce(vout, rload, pin):.6g},{source}\n")


def test_model_rows_group_into_power_and_load_curves(tmp_path):
    lines = [model_line(pin=pin, vout=0.1 * (pin + 25)) for pin in (-20.0, -15.0, -10.0)]
    lines += [model_line(pin=-13.0, vout=1.0, source="transistors")]
    lines += [model_line(rload=rload, pin=-12.0, vout=0.5 + 0.1 * index)
              for index, rload in enumerate((1e4, 1e5, 1e6))]
    lines += [model_line(freq=450e6, pin=-13.0)]
    (tmp_path / "power.csv").write_text(MODEL_HEADER + "".join(lines))
    rows = sheet.read_model_sweeps(tmp_path, ["tt_27c"])
    power = sheet.power_curves(rows, 1e5)
    pin, vout, _ = power["model", "tt_27c", 0]
    assert list(pin) == [-20.0, -15.0, -12.0, -10.0]
    assert vout[0] == pytest.approx(0.5)
    assert list(power["transistors", "tt_27c", 0][0]) == [-13.0]
    loads = sheet.load_curves(rows)
    assert list(loads) == [("tt_27c", 0, -12.0)]
    assert list(loads["tt_27c", 0, -12.0][0]) == [1e4, 1e5, 1e6]


@pytest.mark.parametrize("line", [model_line(scale=2.0), model_line(scale=0.5),
                                  model_line(band=433), model_line(corner="tt_25c"),
                                  model_line(source="fit"), model_line().replace("1.0,", "nan,")])
def test_wrong_model_rows_fail(tmp_path, line):
    (tmp_path / "sweep.csv").write_text(MODEL_HEADER + line)
    with pytest.raises(sheet.InputError):
        sheet.read_model_sweeps(tmp_path, ["tt_27c"])


def test_missing_or_short_model_sweeps_fail(tmp_path):
    with pytest.raises(sheet.InputError):
        sheet.read_model_sweeps(tmp_path, ["tt_27c"])
    (tmp_path / "sweep.csv").write_text(MODEL_HEADER.replace(",source", "") + "tt_27c,0,4e8,1e5,-13,1,50\n")
    with pytest.raises(sheet.InputError):
        sheet.read_model_sweeps(tmp_path, ["tt_27c"])
    (tmp_path / "sweep.csv").write_text(MODEL_HEADER)
    with pytest.raises(sheet.InputError):
        sheet.read_model_sweeps(tmp_path, ["tt_27c"])


# whole datasheet on made-up inputs

def load_script():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "doc" / "datasheet.py"
    spec = importlib.util.spec_from_file_location("datasheet", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CORNERS = ("tt_27c", "ss_0c", "ff_70c")
MACRO = ("kanrex_rect", "kanrex_vbias", "kanrex_bank", "kanrex_limiter", "kanrex_pgood")


def stamp(folder, cells, bench, runs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "commit").write_text("abc1234\n")
    for run in runs:
        write_cells_run(folder, bench, run, cells)


def write_cells_run(folder, bench, run, cells):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True, exist_ok=True)
    (path / "cells.spice").write_text("".join(f".subckt {cell} A\n.ends\n" for cell in cells))
    (folder / "netlists").mkdir(exist_ok=True)
    for cell in cells:
        name = cell if cell in ("kanrex_rect", "kanrex_vbias") else f"{cell}.schematic"
        (folder / "netlists" / f"{name}.spice").write_text("* netlist\n")


def made_up_inputs(root):
    run = root / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text('{"verdict": "OPEN"}')
    (run / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| VOUT at which PGOOD rises on a ramp from 0 to 1.95 V in 100 us; lower on slower ramps | at most 0.95 | 0.93 | V | ss_0c | 0.74 | 0.93 | met on the schematic |\n")
    values = "row,where,value,unit,netlist\n"
    for index, corner in enumerate(CORNERS):
        values += f"pgood_rise,{corner},{0.85 + 0.04 * index},V,schematic\n"
        values += f"pgood_fall,{corner},{0.77 + 0.04 * index},V,schematic\n"
    (run / "spec" / "values.csv").write_text(values)
    write_cells_run(run, "pgood", "tt_27c", ["kanrex_pgood"])
    write_samples(run, list(np.linspace(0.85, 0.86, 30)))

    sweeps = root / "sweeps"
    stamp(sweeps / "layout", [], "", [])
    stamp(sweeps / "match", MACRO, "match", ["tt_27c_band_0.0", "tt_27c_band_1.0"])
    for band in (0, 1):
        (sweeps / "match" / "spec" / "match" / f"tt_27c_band_{band:.1f}" / "match.csv").write_text(
            MATCH_HEADER + "".join(match_rows(band, count=7)))
    stamp(sweeps / "limiter", ["kanrex_limiter"], "limiter_iv", CORNERS)
    voltage = np.linspace(0, 2, 41)
    for corner in CORNERS:
        (sweeps / "limiter" / "spec" / "limiter_iv" / corner / "limiter_iv.raw").write_text(
            raw_text(["v(vout)", "i(vhold)"], [voltage, -1e-12 * np.exp(voltage / 0.1)]))
    runs = [f"{corner}_band_{band:.1f}" for corner in ("tt_27c", "ss_0c") for band in (0, 1)]
    stamp(sweeps / "coldwave", MACRO, "coldwave", runs)
    time = np.linspace(0, 1e-5, 2001)
    for name in runs:
        (sweeps / "coldwave" / "spec" / "coldwave" / name / "coldwave.raw").write_text(
            raw_text(["time", "v(vout)", "v(xdut.xbank.sw)"],
                     [time, 1.2 * (1 - np.exp(-time / 3e-6)), 1.6 * (1 - np.exp(-time / 1e-6))]))

    model = root / "model"
    stamp(model, MACRO, "model", ["tt_27c"])
    lines = []
    for corner in CORNERS:
        for band, centre in ((0, 433e6), (1, 915e6)):
            lines += [model_line(corner, band, centre, pin=float(pin), vout=0.06 * (pin + 30))
                      for pin in range(-25, 1)]
            lines += [model_line(corner, band, centre, rload=rload, pin=-13.0, vout=0.3 * index + 0.4)
                      for index, rload in enumerate((1e4, 3e4, 1e5, 3e5, 1e6))]
        lines.append(model_line(corner, 0, 433e6, pin=-13.0, vout=1.05, source="transistors"))
    lines.append(model_line("tt_27c", 1, 915e6, pin=-15.0, vout=0.9, source="transistors"))
    (model / "sweep.csv").write_text(MODEL_HEADER + "".join(lines))
    return run, sweeps, model


@pytest.fixture
def script(tmp_path, monkeypatch):
    module = load_script()
    plots = tmp_path / "plots"
    plots.mkdir()
    for layout in module.LAYOUTS:
        (plots / f"{layout}_layout.png").write_bytes(b"png")
    monkeypatch.setattr(module, "PLOTS", plots)
    monkeypatch.setattr(module, "OUTPUT", tmp_path / "datasheet.md")
    return module


def test_datasheet_from_made_up_inputs(tmp_path, script):
    run, sweeps, model = made_up_inputs(tmp_path / "inputs")
    script.build(run, "abc1234def", sweeps, model)
    text = (tmp_path / "datasheet.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by doc/datasheet.py")
    assert "{{" not in text and "CI run of commit abc1234 (signoff verdict OPEN)" in text
    assert "| pgood_rise | <= 0.95 V | 0.85 | 0.89 | 0.93 | schematic | met on the schematic |" in text
    assert "| model_span | >= 8 dB |  |  |  | model | not run, pending |" in text
    assert "| tt_27c, sigma of 30 samples | 3.04 mV | 3.04 mV | |" in text
    for name in ("power_sweep", "load_sweep", "match", "limiter_iv", "pgood", "coldstart"):
        size = (tmp_path / "plots" / f"{name}.png").stat().st_size
        assert 1000 < size < 60000


@pytest.mark.parametrize("missing", ["coldwave/spec/coldwave/ss_0c_band_1.0/coldwave.raw",
                                     "match/commit", "limiter/spec/limiter_iv/ff_70c/limiter_iv.raw",
                                     "model/netlists"])
def test_datasheet_refuses_a_missing_input(tmp_path, script, missing):
    import shutil
    run, sweeps, model = made_up_inputs(tmp_path / "inputs")
    path = tmp_path / "inputs" / ("sweeps/" + missing if not missing.startswith("model") else missing)
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    with pytest.raises(sheet.InputError):
        script.build(run, "abc1234def", sweeps, model)
    assert not (tmp_path / "datasheet.md").exists()
    assert sorted(path.name for path in (tmp_path / "plots").iterdir()) == [
        "kanrex_rect_layout.png", "kanrex_vbias_layout.png"]


def test_model_sweeps_short_of_a_corner_write_nothing(tmp_path, script):
    run, sweeps, model = made_up_inputs(tmp_path / "inputs")
    lines = (model / "sweep.csv").read_text().splitlines(keepends=True)
    (model / "sweep.csv").write_text("".join(line for line in lines if not line.startswith("ff_70c,1,")))
    with pytest.raises(sheet.InputError, match="ff_70c"):
        script.build(run, "abc1234def", sweeps, model)
    assert len(list((tmp_path / "plots").iterdir())) == 2


def test_datasheet_refuses_a_run_short_of_samples_or_a_corner(tmp_path, script):
    import shutil
    run, sweeps, model = made_up_inputs(tmp_path / "inputs")
    shutil.rmtree(run / "spec" / "pgood" / "tt_27c_sample_7")
    with pytest.raises(sheet.InputError):
        script.build(run, "abc1234def", sweeps, model)
    with pytest.raises(sheet.InputError):
        script.build(run, "", sweeps, model)


def test_template_names_and_values_must_agree(script):
    assert script.fill("a {{x}} b", {"x": "1"}) == "a 1 b"
    with pytest.raises(sheet.InputError):
        script.fill("a {{x}} {{y}}", {"x": "1"})
    with pytest.raises(sheet.InputError):
        script.fill("a {{x}}", {"x": "1", "z": "2"})
