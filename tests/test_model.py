"""Tests of the real-number cold-start model in Icarus"""

import pathlib
import shutil
import subprocess

import pytest

from model_params import parse_model_output, parse_settled_output, write_parameters

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [str(ROOT / "model" / name) for name in ("coldstart_model.sv", "coldstart_tb.sv")]

# Ten stages of 4 pF with 1 pF parasitic, a full 1 V swing at 1 MHz, a diode that drops
# 0.40 V at any current: the output equation gives 1 + 10 (0.8 - 0.4) - 0.4 - 2.0 = 2.6 V
CHAIN = {"vdd": 1.0, "temp": 27, "iload": 1e-6, "r_source": 10, "t_step": 1e-6, "t_rise": 1e-6,
         "ring_start": 0.5e-6, "ring_restart": 0.1e-6, "stages": 10, "c_stage": 4e-12,
         "c_parasitic": 1e-12, "c_phase": 0, "v_phi_ratio": 1.0, "t_nonoverlap": 0,
         "vt": 0.40, "c_store": 20e-12, "vth_rise": 1.70, "vth_fall": 1.64,
         "pg_delay_rise": 100e-9, "pg_delay_fall": 100e-9}
TABLES = {"ring_hz": [(0.5, 1e6), (1.0, 1e6)],
          "detector_amp": [(0.0, 0.0), (2.0, 0.0)],
          "diode_amp": [(0.400, 1e-15), (0.401, 1e-3), (0.402, 1.0)]}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed for the model tests")
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *SOURCES], check=True)
    return path


def run(binary, folder, scalars, tables, *extra):
    params = folder / "params.txt"
    write_parameters(params, scalars, tables)
    print(f"model run on {params}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", *extra],
                            capture_output=True, text=True)
    return result


def test_steady_state_is_the_output_equation(binary, tmp_path):
    scalars = dict(CHAIN, vth_rise=9.0, vth_fall=8.0)
    result = run(binary, tmp_path, scalars, TABLES, "+limit_us=1000")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_model_output(result.stdout)
    assert "model_t_pg_us" not in figures
    # within the ripple of one output step (1 pC on 20 pF)
    assert figures["model_vout_peak_v"] == pytest.approx(2.6, abs=0.05)


def test_pg_on_the_rising_threshold(binary, tmp_path):
    result = run(binary, tmp_path, CHAIN, TABLES)
    figures = parse_model_output(result.stdout)
    assert result.returncode == 0
    assert figures["model_vout_at_pg_v"] == pytest.approx(1.70, abs=0.06)
    assert 1.0 < figures["model_t_pg_us"] < 300


def test_slower_ring_starts_later(binary, tmp_path):
    tables = dict(TABLES, ring_hz=[(0.5, 2e6), (1.0, 2e6)])
    fast = parse_model_output(run(binary, tmp_path, CHAIN, tables).stdout)["model_t_pg_us"]
    tables = dict(TABLES, ring_hz=[(0.5, 1e6), (1.0, 1e6)])
    slow = parse_model_output(run(binary, tmp_path, CHAIN, tables).stdout)["model_t_pg_us"]
    assert slow > 1.8 * fast


def test_missing_parameter_fails(binary, tmp_path):
    scalars = dict(CHAIN)
    del scalars["c_stage"]
    result = run(binary, tmp_path, scalars, TABLES)
    assert result.returncode != 0 or "incomplete" in result.stdout


def test_garbled_file_fails(binary, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vdd 0.7\nstages twenty\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "model_t_pg_us" not in result.stdout


def test_settled_drop_of_a_sharp_diode(binary, tmp_path):
    result = run(binary, tmp_path, CHAIN, TABLES, "+settle")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_settled_output(result.stdout)
    assert figures["model_vt_settled_v"] == pytest.approx(0.40, abs=0.005)
    assert figures["model_vout_equation_settled_v"] == pytest.approx(2.6, abs=0.01)
    # within the ripple of one output step (1 pC on 20 pF)
    assert figures["model_vout_settled_v"] == pytest.approx(2.6, abs=0.05)


def test_settled_drop_below_the_block_vt(binary, tmp_path):
    # The diode drops 0.30 V while vt says 0.40 V: 1 + 10 (0.8 - 0.3) - 0.3 - 2.0 = 3.7 V
    tables = dict(TABLES, diode_amp=[(0.300, 1e-15), (0.301, 1e-3), (0.302, 1.0)])
    result = run(binary, tmp_path, CHAIN, tables, "+settle")
    figures = parse_settled_output(result.stdout)
    assert "model_vout_equation_v = 2.6000" in result.stdout
    assert figures["model_vt_settled_v"] == pytest.approx(0.30, abs=0.005)
    assert figures["model_vout_equation_settled_v"] == pytest.approx(3.7, abs=0.01)
    assert figures["model_vout_settled_v"] == pytest.approx(3.7, abs=0.05)
