"""Tests of the model sweep's table"""

import pytest

import model_sweep

LOADS = (0, 0.5e-6, 1e-6)


def make_runs(folder, skip=None):
    for corner in model_sweep.CORNERS.split(","):
        for vin in model_sweep.INPUTS.split(","):
            run = folder / f"{corner}_vdd_{float(vin):g}"
            run.mkdir(parents=True)
            if (corner, vin) == skip:
                (run / "command.log").write_text("# ss 0 C, block runs at 0.55 V\n# ring at 0.5 V\n"
                                                 "bench failed: the phase, stuck\n")
                continue
            rows = [f"{corner},27,{float(vin):.2f},{load * 1e6:g},12.50,1.7400" for load in reversed(LOADS)]
            (run / "sweep.csv").write_text("\n".join(rows) + "\n")


def test_collect_orders_rows_and_keeps_failures(tmp_path):
    make_runs(tmp_path, skip=("ss", "0.55"))
    rows = model_sweep.collect(tmp_path, LOADS)
    print(f"{len(rows)} rows")
    assert len(rows) == 36
    assert rows[0].startswith("tt,27,0.55,0,")
    assert rows[2].startswith("tt,27,0.55,1,")
    failed = [row for row in rows if row.startswith("ss,0,0.55")]
    assert len(failed) == 3
    assert failed[0].endswith("bench failed: the phase; stuck")
    assert rows[-1].startswith("ff,27,1.00,1,")


def test_collect_fails_on_missing_runs(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "ff_vdd_1" / "sweep.csv").write_text("ff,70,1.00,0,4.0,1.8\n")
    with pytest.raises(SystemExit):
        model_sweep.collect(tmp_path, LOADS)
    with pytest.raises(SystemExit):
        model_sweep.collect(tmp_path / "ff_vdd_1", LOADS)
