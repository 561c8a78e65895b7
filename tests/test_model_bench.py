"""The model bench's own steps against known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
import model_bench  # noqa: E402


def test_array_deck_goes_to_code_zero():
    print("model bench: the array deck's trim DACs from code 16 to code 0")
    body = model_bench.deck_body(ROOT / "benches/array.sp")
    changed = model_bench.at_code_zero(body)
    trims = [line for line in changed if line.lower().startswith("xtrim")]
    assert trims == ["xtrim1 vdd 0 vbp vbpc 0 0 0 0 0 0 vg1 wadq_trimdac",
                     "xtrim2 vdd 0 vbp vbpc 0 0 0 0 0 0 vg2 wadq_trimdac"]
    assert not any(line.lower().startswith(".param vdd") for line in changed)
    assert any(line.startswith(".include /") for line in changed)


def test_array_deck_without_code_16_is_refused():
    print("model bench: a deck with one trim DAC at another code")
    body = ["xtrim1 vdd 0 vbp vbpc 0 vdd code31 code31 code31 code31 vg1 wadq_trimdac",
            "xtrim2 vdd 0 vbp vbpc 0 0 vdd 0 0 0 vg2 wadq_trimdac"]
    with pytest.raises(figures.MeasureError):
        model_bench.at_code_zero(body)


def test_probes_follow_a_flat_extraction():
    print("model bench: array probes renamed where the extraction is flat, kept where it is not")
    body = ["Bs s 0 V=v(xarray.xr1c0.s)", "Bx x 0 V=v(xarray.xr2c7.x)", "Vip outip 0 1"]
    flat = "R1 xr1c0_s 0 1\nR2 xr2c7_x 0 1\n"
    assert model_bench.extracted_probes(body, flat) == ["Bs s 0 V=v(xarray.xr1c0_s)", "Bx x 0 V=v(xarray.xr2c7_x)", "Vip outip 0 1"]
    assert model_bench.extracted_probes(body, ".subckt wadq_unit VG VCAS\n") == body


def test_array_deck_includes_its_cells_inline():
    print("model bench: the array deck's cells written into its body")
    body = model_bench.inline_bench_includes(model_bench.deck_body(ROOT / "benches/array.sp"))
    assert not any(line.lower().startswith(".include") and "benches" in line for line in body)
    assert any(line.startswith("Vselect") for line in body)


def test_agreement_known_answer():
    print("model bench: ring 2 of the model 2 % high")
    errors, worst = model_bench.agreement([320e-6, 326.4e-6], [320e-6, 320e-6])
    assert errors[0] == pytest.approx(0, abs=1e-12)
    assert errors[1] == pytest.approx(2.0, abs=1e-9)
    assert worst == pytest.approx(2.0, abs=1e-9)


def test_agreement_picks_the_worse_ring_in_both_orders():
    print("model bench: the worse ring first and last, with opposite signs")
    assert model_bench.agreement([310e-6, 321e-6], [320e-6, 320e-6])[1] == pytest.approx(-3.125)
    assert model_bench.agreement([321e-6, 310e-6], [320e-6, 320e-6])[1] == pytest.approx(-3.125)
    assert model_bench.agreement([640e-6, 320e-6], [320e-6, 320e-6])[1] == pytest.approx(100.0)


def test_agreement_refuses_missing_or_dead_rings():
    print("model bench: a missing ring and a dead ring")
    with pytest.raises(figures.MeasureError):
        model_bench.agreement([320e-6], [320e-6, 320e-6])
    with pytest.raises(figures.MeasureError):
        model_bench.agreement([320e-6, 320e-6], [320e-6, 0.0])


def test_cell_currents_refuse_a_dead_cell():
    print("model bench: sixteen cells, one of them dead")
    lines = [f"cell_current_{name} = {36.9e-6 if name != 'r2c3' else 1e-9:.6e}" for name in figures.CELL_NAMES]
    with pytest.raises(figures.MeasureError):
        model_bench.cell_currents("\n".join(lines))
    lines = [f"cell_current_{name} = {36.9e-6:.6e}" for name in figures.CELL_NAMES]
    cells = model_bench.cell_currents("\n".join(lines))
    assert len(cells) == 2 and all(len(ring) == 8 for ring in cells)
    with pytest.raises(figures.MeasureError):
        model_bench.cell_currents("\n".join(lines[:-1]))


def test_missing_environment_fails(monkeypatch):
    print("model bench: no header from signoff")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(figures.MeasureError):
        model_bench.environment()
