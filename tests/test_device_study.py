import csv
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from basalt import ngspice
from basalt.template import BasaltError

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "benches" / "device_study.py"
CASES = ROOT / "tests" / "cases" / "device_study"
TYPICAL = "typ_1p20V_25C"
LENGTH = 0.13

spec = importlib.util.spec_from_file_location("device_study", DRIVER)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# oxide of model card sg13g2_lv_nmos_psp in the kit's sg13g2_moslv_parm.lib, factor 1 in mos_tt
TOXO = 2.2404e-9
EPSROXO = 3.9
EPSILON0 = 8.8541878128e-12

SECOND = ("vth_op_v", "ion_pair_ua_per_um", "ion_diode_ua_per_um", "ioff_discharge_pa_per_um", "cgg_charge_ff_per_um2")
POLARITY = {"nmos": 1, "pmos": -1}


def drive(*arguments):
    command = [sys.executable, str(DRIVER), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def typical_run(out, *extra):
    return drive("--out", out, "--corners", TYPICAL, "--lengths", LENGTH, "--jobs", 1, *extra)


def report(name, device, first, second):
    print(f"{name} {device}: study {first:.4g}, second {second:.4g}, ratio {first / second:.3f}")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    out = tmp_path_factory.mktemp("study")
    done = typical_run(out, "--tables", out / "tables")
    assert done.returncode == 0, done.stderr
    with open(out / "results.csv", newline="") as handle:
        rows = {(row["device"], row["sweep"]): row for row in csv.DictReader(handle)}
    return out, rows


@pytest.fixture(scope="module")
def second(typical, tmp_path_factory):
    _, rows = typical
    out = tmp_path_factory.mktemp("second")
    corner = ngspice.corner(TYPICAL)
    widths = study.finger_widths()
    values = {}
    for device in study.DEVICES:
        run = study.Run(corner, device, "check", LENGTH, widths[device])
        folder = out / run.folder
        folder.mkdir(parents=True)
        (folder / "bias.inc").write_text(f".param vgate = {rows[device, 'length']['vth_cc_v']}\n")
        figures = study.simulate(run, out, ngspice.models_folder(), CASES / f"check_{device}.cir", SECOND)
        figures["curve"] = [tuple(map(float, line.split())) for line in (folder / "idvg.txt").read_text().splitlines()]
        values[device] = figures
    return values


def figure(typical, device, name):
    return float(typical[1][device, "length"][name])


def extract(curve, polarity, width, length):
    gate = [polarity * point[0] for point in curve]
    current = [abs(point[1]) for point in curve]
    target = 100e-9 * width / length
    k = next(k for k in range(1, len(current)) if current[k] >= target)
    cross = gate[k - 1] + (target - current[k - 1]) * (gate[k] - gate[k - 1]) / (current[k] - current[k - 1])
    slope = {k: (current[k + 1] - current[k - 1]) / (gate[k + 1] - gate[k - 1]) for k in range(1, len(current) - 1)}
    peak = max(slope, key=slope.get)
    extrapolated = gate[peak] - current[peak] / slope[peak] - 0.025
    return polarity * cross, polarity * extrapolated


# comparisons at the typical corner, L = 0.13 um, widest finger

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_threshold_against_the_model_operating_point(typical, second, device):
    # PSP gives the pMOS threshold as a magnitude
    model = POLARITY[device] * second[device]["vth_op_v"]
    constant_current = figure(typical, device, "vth_cc_v")
    maximum_gm = figure(typical, device, "vth_gm_v")
    report("vth_cc", device, constant_current, model)
    report("vth_gm", device, maximum_gm, model)
    assert abs(constant_current - model) <= 0.10 * abs(model)
    assert abs(maximum_gm - model) <= 0.25 * abs(model)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_threshold_against_an_own_extraction(typical, second, device):
    width = study.finger_widths()[device]
    cross, extrapolated = extract(second[device]["curve"], POLARITY[device], width, LENGTH)
    report("vth_cc extraction", device, figure(typical, device, "vth_cc_v"), cross)
    report("vth_gm extraction", device, figure(typical, device, "vth_gm_v"), extrapolated)
    assert figure(typical, device, "vth_cc_v") == pytest.approx(cross, abs=0.002)
    assert figure(typical, device, "vth_gm_v") == pytest.approx(extrapolated, abs=0.005)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_on_current_against_other_circuits(typical, second, device):
    on = figure(typical, device, "ion_ua_per_um")
    report("ion pair", device, on, second[device]["ion_pair_ua_per_um"])
    report("ion diode", device, on, second[device]["ion_diode_ua_per_um"])
    assert on == pytest.approx(second[device]["ion_pair_ua_per_um"], rel=0.10)
    assert on == pytest.approx(second[device]["ion_diode_ua_per_um"], rel=0.01)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_off_current_against_a_discharge(typical, second, device):
    off = figure(typical, device, "ioff_pa_per_um")
    report("ioff discharge", device, off, second[device]["ioff_discharge_pa_per_um"])
    assert off == pytest.approx(second[device]["ioff_discharge_pa_per_um"], rel=0.10)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gate_capacitance_against_charge(typical, second, device):
    capacitance = figure(typical, device, "cgg_ff_per_um2")
    report("cgg charge", device, capacitance, second[device]["cgg_charge_ff_per_um2"])
    assert capacitance == pytest.approx(second[device]["cgg_charge_ff_per_um2"], rel=0.05)


def test_gate_capacitance_against_the_oxide(typical):
    card = (ngspice.models_folder() / "sg13g2_moslv_parm.lib").read_text()
    assert f"'{TOXO:.4e}*sg13g2_lv_nmos_toxo'" in card
    oxide = 1e3 * EPSROXO * EPSILON0 / TOXO
    capacitance = figure(typical, "nmos", "cgg_ff_per_um2")
    report("cgg oxide", "nmos", capacitance, oxide)
    assert capacitance == pytest.approx(oxide, rel=0.20)


# tables and repeatability

def test_tables_carry_the_generated_line(typical):
    out, _ = typical
    names = sorted(path.name for path in (out / "tables").glob("*.rst"))
    assert "device_study_sizing.rst" in names
    assert len(names) == 1 + 2 * (len(study.LENGTH_TABLES) + len(study.RATIO_TABLES))
    for name in names:
        first = (out / "tables" / name).read_text().splitlines()[0]
        assert first == ".. generated by python3 benches/device_study.py; do not edit"


def test_same_inputs_give_the_same_files(typical, tmp_path):
    out, _ = typical
    done = typical_run(tmp_path, "--tables", tmp_path / "tables")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "results.csv").read_bytes() == (out / "results.csv").read_bytes()
    for path in (out / "tables").glob("*.rst"):
        assert (tmp_path / "tables" / path.name).read_bytes() == path.read_bytes()


# failures

def test_missing_model_file(tmp_path):
    empty = tmp_path / "models"
    empty.mkdir()
    done = typical_run(tmp_path / "out", "--models", empty)
    assert done.returncode != 0
    assert "cornerMOSlv.lib is missing" in done.stderr
    assert not (tmp_path / "out" / "results.csv").exists()


def test_model_file_missing_behind_the_corner_library(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    kit_library = ngspice.library()
    library = kit_library.read_text()
    assert "sg13g2_moslv_mod.lib" in library
    (models / kit_library.name).write_text(library.replace("sg13g2_moslv_mod.lib", "sg13g2_moslv_nokit.lib"))
    done = typical_run(tmp_path / "out", "--models", models)
    assert done.returncode != 0
    assert "ngspice could not read a model file" in done.stderr
    assert "sg13g2_moslv_nokit.lib" in done.stderr


def test_corner_not_in_the_table(tmp_path):
    done = drive("--out", tmp_path, "--corners", "nokit")
    assert done.returncode != 0
    assert "corner nokit is not in the specification's corner table signoff/hb.limits.toml" in done.stderr


def test_process_the_kit_lacks(tmp_path):
    done = drive("--out", tmp_path, "--limits", CASES / "nokit.limits.toml", "--lengths", LENGTH)
    assert done.returncode != 0
    assert "process nokit has no section mos_nokit" in done.stderr


def test_length_off_the_grid(tmp_path):
    done = drive("--out", tmp_path, "--corners", TYPICAL, "--lengths", 0.135)
    assert done.returncode != 0
    assert "length 0.135 um is not a multiple of 0.01 um" in done.stderr


def edited_decks(tmp_path, old, new):
    decks = tmp_path / "decks"
    decks.mkdir()
    for device in study.DEVICES:
        text = (study.DECKS / f"{device}.cir").read_text()
        assert old in text
        (decks / f"{device}.cir").write_text(text.replace(old, new))
    return decks


def test_run_without_a_value(tmp_path):
    decks = edited_decks(tmp_path, "let target = 100n*width/length", "let target = 1")
    done = typical_run(tmp_path / "out", "--decks", decks)
    assert done.returncode != 0
    assert "ngspice gave no value for vth_cc_v" in done.stderr
    assert "typ_1p20V_25C/" in done.stderr


def test_garbled_line(tmp_path):
    decks = edited_decks(tmp_path, 'echo "ion_ua_per_um = $&ion"', 'echo "ion_ua_per_um = $&ion uA/um"')
    done = typical_run(tmp_path / "out", "--decks", decks)
    assert done.returncode != 0
    assert "cannot read the value of ion_ua_per_um" in done.stderr


def test_parse_reads_only_figure_lines():
    text = "cross = 4.5e-01 at= 1\nvth_cc_v = 0.454\nnote = x\n"
    assert ngspice.figures(text, ("vth_cc_v",), Path("run")) == {"vth_cc_v": 0.454}
    with pytest.raises(BasaltError, match="no value for vth_gm_v"):
        ngspice.figures(text + "vth_gm_v = \n", ("vth_cc_v", "vth_gm_v"), Path("run"))
    with pytest.raises(BasaltError, match="cannot read the value of vth_cc_v"):
        ngspice.figures("vth_cc_v = 0.45 V\n", ("vth_cc_v",), Path("run"))
