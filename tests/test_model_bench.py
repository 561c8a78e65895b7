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


def write_noise_tables(folder, cell_own=2e-12, common=6e-12, pole=2e7, load=4.07e-12, garble=None):
    """Noise tables as the noise deck writes them: a cell with a ring part behind the VG pole, a load."""
    frequencies = [10 ** (3 + index / 10) for index in range(model_bench.NOISE_POINTS)]
    tables = {"noise_cell.txt": ["frequency onoise_spectrum inoise_spectrum"],
              "noise_vg.txt": ["frequency onoise_spectrum inoise_spectrum"],
              "noise_load.txt": ["frequency onoise_spectrum"]}
    gm, impedance = 0.4e-3, 2500.0
    for frequency in frequencies:
        roll = 1 / (1 + (frequency / pole) ** 2) ** 0.5
        node = common * roll / gm
        cell = (cell_own**2 + (gm * node) ** 2) ** 0.5
        tables["noise_cell.txt"].append(f"{frequency:.10e} {cell:.10e} {cell / roll:.10e}")
        tables["noise_vg.txt"].append(f"{frequency:.10e} {node:.10e} {node / (impedance * roll):.10e}")
        tables["noise_load.txt"].append(f"{frequency:.10e} {load:.10e}")
    if garble:
        name, row, text = garble
        tables[name][row] = text
    for name, lines in tables.items():
        (folder / name).write_text("\n".join(lines) + "\n")


def test_noise_tables_give_known_densities(tmp_path):
    print("model bench: white cell and ring noise behind a 20 MHz pole, a 1 kOhm load at 27 C")
    write_noise_tables(tmp_path)
    densities = model_bench.checked_load_noise(model_bench.noise_figures(tmp_path, 1000.0, 27.0))
    print(f"  cell {densities['cell_white'] * 1e12:.3f} pA/rtHz, ring {densities['ring_white'] * 1e12:.3f} pA/rtHz,"
          f" pole {densities['ring_pole'] * 1e-6:.2f} MHz, load {densities['load_white'] * 1e12:.3f} pA/rtHz")
    assert densities["cell_white"] == pytest.approx(2e-12, rel=1e-3)
    assert densities["ring_white"] == pytest.approx(6e-12, rel=0.02)
    assert densities["ring_pole"] == pytest.approx(2e7, rel=0.02)
    assert densities["cell_corner"] == pytest.approx(0, abs=1.0)
    assert densities["load_expected"] == pytest.approx(4.0714e-12, rel=1e-3)


@pytest.mark.parametrize("garble", [("noise_cell.txt", 5, "2.0e4 nan 1e-3"),
                                    ("noise_vg.txt", 9, "1.0e5 1.2e-8"),
                                    ("noise_load.txt", 0, "frequency v(sense)"),
                                    ("noise_cell.txt", 61, ""),
                                    ("noise_load.txt", 30, "1.0e6 4.07e-12x")])
def test_noise_tables_refuse_garbled_values(tmp_path, garble):
    print(f"model bench: noise table {garble[0]} with row {garble[1]} as '{garble[2]}'")
    write_noise_tables(tmp_path, garble=garble)
    with pytest.raises(figures.MeasureError):
        model_bench.noise_figures(tmp_path, 1000.0, 27.0)


def test_noise_tables_refuse_a_missing_run(tmp_path):
    print("model bench: the VG run's table missing")
    write_noise_tables(tmp_path)
    (tmp_path / "noise_vg.txt").unlink()
    with pytest.raises(figures.MeasureError):
        model_bench.noise_figures(tmp_path, 1000.0, 27.0)


def test_silent_load_fails_the_bench(tmp_path):
    print("model bench: an rsil load without thermal noise")
    write_noise_tables(tmp_path, load=1e-15)
    with pytest.raises(figures.MeasureError):
        model_bench.checked_load_noise(model_bench.noise_figures(tmp_path, 1000.0, 27.0))


def test_noise_deck_senses_the_cell_and_the_load():
    print("model bench: the noise deck built on the array deck")
    body = model_bench.noise_body(model_bench.inline_bench_includes(model_bench.deck_body(ROOT / "benches/array.sp")))
    assert "Hsense sense 0 Vip 1" in body and "Iinject 0 vg1 dc 0 ac 1" in body
    assert any(line.startswith("Xload_test load_test 0 0 rsil ") for line in body)
    assert "option sparse" in body and "set num_threads=1" in body
    assert sum(line.startswith(".control") for line in body) == 1
    assert not any(line.startswith("dc ") for line in body)
