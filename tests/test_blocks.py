"""Block bench support tests"""

import pytest

from parade_tap import blocks, spice

INVERTER = "INVx2_ASAP7_75t_SL"
kit = pytest.mark.skipif(not blocks.kit_library().is_file(), reason="kit netlist not installed")


@pytest.fixture
def outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)


def test_corners_come_from_the_limits_file():
    assert set(blocks.corners()) >= {"tt", "ss_cold", "ff_hot"}
    cold = blocks.corner("ss_cold")
    assert cold["vdd"] == pytest.approx(0.665)
    assert cold["temp"] == pytest.approx(-40)
    assert cold["rspread"] == pytest.approx(1.2)
    assert cold["models"].name == "7nm_SS.pm"
    assert blocks.corner("ff_hot")["cspread"] == pytest.approx(0.8)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        blocks.corner("nokit_hot")


def test_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\n')
    with pytest.raises(ValueError):
        blocks.corners(path)


def test_header_from_the_limits_file(outside_signoff):
    text, vdd = blocks.header("ss_cold", fin_ghz=2.4)
    assert vdd == pytest.approx(0.665)
    assert "7nm_SS.pm" in text
    assert ".temp -40" in text
    assert ".param vdd=0.665" in text
    assert "rspread=1.2 cspread=1.2 wire=1" in text
    assert ".param fin_ghz=2.4" in text


def test_header_from_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.735")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    text, vdd = blocks.header("ff_hot")
    assert text == f'.include "{tmp_path / "header.sp"}"\n'
    assert vdd == pytest.approx(0.735)

    # Build the header when another corner is asked for
    text, vdd = blocks.header("tt")
    assert "7nm_TT.pm" in text and vdd == pytest.approx(0.70)


def test_cells_include_project_files():
    text = blocks.cells("pt_bias", "pt_cp")
    assert text.count(".include") == 2
    assert text.splitlines()[0].endswith("spice/pt_bias.sp")
    with pytest.raises(ValueError):
        blocks.cells("pt_nothing")


@kit
def test_kit_cell_is_renamed_for_the_osdi_model():
    text = blocks.kit_cell(INVERTER)
    lines = text.splitlines()
    assert any(line.startswith(f".subckt {INVERTER} ") for line in lines)
    assert any(line.startswith(f".subckt PM_{INVERTER}%A") for line in lines)
    devices = [line for line in lines if line[:1] in ("N", "n", "M", "m")]
    assert len(devices) == 4
    assert all(line.startswith("N") for line in devices)
    assert not any(" W=" in line or " w=" in line for line in devices)
    assert all("nfin=3" in line for line in devices)


@kit
def test_kit_cells_are_copied_once():
    text = blocks.kit_cells(INVERTER, "INVx1_ASAP7_75t_SL", INVERTER)
    assert text.count(f".subckt {INVERTER} ") == 1
    assert text.count(".subckt INVx1_ASAP7_75t_SL ") == 1


@kit
def test_unknown_kit_cell_fails():
    with pytest.raises(ValueError):
        blocks.kit_cell("NOKITx1_ASAP7_75t_SL")


def test_simulate_reads_the_data_and_checks_the_stop_time(monkeypatch, tmp_path):
    def fake_run(deck, folder, name, minutes=20):
        (tmp_path / f"{name}.txt").write_text("time v(out)\n0 0\n1e-9 0.7\n")
        return "RUN_COMPLETE\n"

    monkeypatch.setattr(blocks, "run", fake_run)
    log, wave = blocks.simulate("", tmp_path, "ok", stop=1e-9)
    assert wave["v(out)"][-1] == pytest.approx(0.7)
    with pytest.raises(spice.SimulationError):
        blocks.simulate("", tmp_path, "short", stop=2e-9)
    with pytest.raises(ValueError):
        blocks.simulate("", tmp_path, "ok", data="missing.txt")


def test_signoff_environment_reads_the_corner(monkeypatch, tmp_path):
    values = {"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_VDD": "0.665", "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_FIN_GHZ": "2.4"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    found = blocks.signoff_environment("loop", frequency=True)
    assert found["vdd"] == 0.665 and found["corner"] == "ss_cold"
    assert found["fin"] == 2.4e9 and found["folder"] == tmp_path
    assert "fin" not in blocks.signoff_environment("model")


def test_signoff_environment_names_what_is_missing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.sp")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_FIN_GHZ"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST"):
        blocks.signoff_environment("model")
