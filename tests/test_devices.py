"""Adapter device models against ngspice"""

import math
import os
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from wrasse import spice
from wrasse.pdk import Kit, KitError
from wrasse.sizing import devices
from wrasse.sizing.devices import ModelError, Models

from cases import devices_benches as benches
from cases import devices_faults as faults
from cases import sizing_benches

SEED = 1
RUNS = 30
# With 30 samples the sample sigma's 95% interval is about 0.8 to 1.3 of the true one
WINDOW = (0.78, 1.30)
# 600 samples put the sample sigma within about 6% of the true one at 2 sigma
SPREAD_WINDOW = (0.88, 1.12)
UGB = 6e6


@pytest.fixture(scope="module")
def models(kit):
    return Models(kit.models)


def write(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


def run_deck(kit, folder, text):
    """Run a whole deck with ngspice in its own folder, one thread, and return its figures.

    spice.run always adds the mos_tt section, which would clash with the
    mismatch sections, so the Monte Carlo decks run here.
    """
    if shutil.which("ngspice") is None:
        raise spice.SimulationError("ngspice is not on PATH")
    deck = write(folder, "deck.sp", text)
    shutil.copy(kit.spiceinit, Path(folder) / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (Path(folder) / "deck.out").write_text(log)
    assert result.returncode == 0, f"ngspice failed (exit {result.returncode}), see {folder}/deck.out"
    for line in log.splitlines():
        assert "error" not in line.lower() or "no error" in line.lower(), line
    return spice.figures(log)


def branch_bias(kit, folder):
    """Gate voltage, sink gm/id and gds of one adapter branch at tt."""
    bench = write(folder, "branch.sp", benches.sink_op(kit.models))
    found = spice.run(bench, [], Path(folder) / "run", kit=kit)
    bias = {name: found[name][-1] for name in ("vgate", "shifted", "sink_gm", "sink_id", "sink_gds")}
    print(f"branch at tt: gate {bias['vgate']:.4f} V, shifted node {bias['shifted']:.4f} V, "
          f"sink {bias['sink_id'] * 1e6:.2f} uA, gm/id {bias['sink_gm'] / bias['sink_id']:.2f} /V, "
          f"gds {bias['sink_gds'] * 1e6:.3f} uS")
    return bias


# Coefficients
def test_mismatch_coefficients(models):
    for device in devices.MOS:
        found = models.mismatch(device)
        print(f"{device}: A_VT {found.a_vt * 1e3:.2f} mV um, A_beta {found.a_beta * 100:.2f} % um, "
              f"sigma W {found.sigma_width * 1e3:.1f} nm, sigma L {found.sigma_length * 1e3:.1f} nm")
        assert 0 < found.a_vt < 0.02 and 0 < found.a_beta < 0.05
    sigma = models.bar_sigma(1.0, 210.0)
    print(f"rppd 1 x 210 um: sigma R {sigma * 100:.4f} %")
    assert 0 < sigma < 0.01


def test_current_sigma_follows_area(models):
    # Sixteen times the area: the area term falls by 4, the edge terms by about that
    small = models.current_sigma("sg13_lv_nmos", 10.0, 10.0, 4.0)
    large = models.current_sigma("sg13_lv_nmos", 10.0, 40.0, 16.0)
    print(f"nmos current sigma at gm/id 10: 40 um2 {small * 100:.3f} %, 640 um2 {large * 100:.3f} %")
    assert large == pytest.approx(small / 4, rel=0.02)
    assert models.current_sigma("sg13_lv_nmos", 20.0, 10.0, 4.0) > small


def test_bar_sigma_by_hand(models):
    # Hand calculation for 2 x 20 um from the kit's smm values, W given to the model as 2.006 um
    sheet = 0.01 * 1.5 / math.sqrt(2.006 * 20.0)
    across = 0.01 / math.sqrt(20.0) / 2.012
    along = 0.01 / math.sqrt(2.006) / 20.0
    body = 260.0 * 20.0 / 2.012
    hand = math.sqrt(sheet ** 2 + across ** 2 + along ** 2) * body / (body + 2 * 35e-6 / 2e-6)
    found = models.bar_sigma(2.0, 20.0)
    print(f"rppd sigma 2 x 20 um: model {found * 100:.4f} %, hand {hand * 100:.4f} %")
    assert found == pytest.approx(hand, rel=1e-6)


# Degenerated sinks
def test_degenerated_sigma_by_formula(models):
    print("the review's case T3: a 40/4 um sink at I Rs 0.153 V and I / gm 0.065 V")
    sigma_vt, sigma_beta = models.mos_sigmas("sg13_lv_nmos", 40.0, 4.0)
    print(f"sigma VT {sigma_vt * 1e3:.3f} mV, sigma beta {sigma_beta * 100:.4f} %")
    assert sigma_vt == pytest.approx(0.0039 / math.sqrt(160), rel=1e-9)
    current, resistance = 10e-6, 15.3e3
    gm = current / 0.065
    found = devices.degenerated_sigma(current, gm, resistance, sigma_vt, 0.0, 0.0)
    print(f"threshold term {found * 100:.4f} %")
    assert found == pytest.approx(sigma_vt / 0.218, rel=1e-9)
    assert found == pytest.approx(0.0014, abs=0.00005)
    # The beta term falls by 1 + gm Rs, the resistor's passes with gm Rs / (1 + gm Rs)
    loop = gm * resistance
    assert devices.degenerated_sigma(current, gm, resistance, 0.0, 0.01, 0.0) == pytest.approx(0.01 / (1 + loop))
    assert devices.degenerated_sigma(current, gm, resistance, 0.0, 0.0, 0.01) == pytest.approx(
        0.01 * loop / (1 + loop))


def test_degenerated_sigma_without_resistor_is_the_plain_source(models):
    print("with no source resistor the sink's sigma is the current source's")
    sigma_vt, sigma_beta = models.mos_sigmas("sg13_lv_nmos", 40.0, 4.0)
    plain = models.current_sigma("sg13_lv_nmos", 12.0, 40.0, 4.0)
    assert devices.degenerated_sigma(5e-6, 60e-6, 0.0, sigma_vt, sigma_beta, 0.0) == pytest.approx(plain, rel=1e-9)
    for arguments in ((0.0, 60e-6, 0.0, sigma_vt, sigma_beta, 0.0), (5e-6, 60e-6, -1.0, sigma_vt, sigma_beta, 0.0),
                      (5e-6, 60e-6, 0.0, sigma_vt, -sigma_beta, 0.0)):
        with pytest.raises(ValueError):
            devices.degenerated_sigma(*arguments)


# Plates
def test_plate_by_formula(models):
    for corner, scale in (("cap_typ", 1.0), ("cap_wcs", 1.1), ("cap_bcs", 0.9)):
        found = models.plate(16.0, 16.0, corner).capacitance
        formula = scale * 1.5e-15 * 256 + 40e-18 * 64
        print(f"cap_cmim 16 x 16 um {corner}: model {found * 1e12:.4f} pF, formula {formula * 1e12:.4f} pF")
        assert found == pytest.approx(formula, rel=1e-9)
    # TC1 and TC2 move it by under a thousandth at 125 C
    assert models.plate(16.0, 16.0, "cap_typ", 125.0).capacitance == pytest.approx(
        models.plate(16.0, 16.0).capacitance, rel=1e-3)


@pytest.mark.parametrize("corner", ["cap_typ", "cap_wcs"])
def test_plate_matches_ac(kit, models, tmp_path, corner):
    bench = write(tmp_path, "plate.sp", sizing_benches.plate_ac(kit.models, corner))
    simulated = spice.run(bench, [], tmp_path / "run", kit=kit)["plate_farad"][-1]
    found = models.plate(sizing_benches.PLATE_SIDE, sizing_benches.PLATE_SIDE, corner).capacitance
    print(f"cap_cmim {corner}: model {found * 1e12:.4f} pF, ngspice {simulated * 1e12:.4f} pF")
    assert found == pytest.approx(simulated, rel=0.01)


# Resistance and capacitance
@pytest.mark.parametrize("corner, temperature", [("res_typ", 27.0), ("res_wcs", 27.0),
                                                 ("res_bcs", -40.0), ("res_typ", 125.0)])
def test_bar_resistance_matches_op(kit, models, tmp_path, corner, temperature):
    bar = models.bar(1.0, 210.0, corner, temperature)
    bench = write(tmp_path, "bar.sp", benches.rppd_op(kit.models, corner, 1.0, 210.0))
    simulated = spice.run(bench, [], tmp_path / "run", kit=kit, temp=temperature)["bar_ohms"][-1]
    print(f"rppd 1 x 210 um {corner} {temperature:g} C: model {bar.resistance:.1f} Ohm, "
          f"ngspice {simulated:.1f} Ohm")
    assert bar.resistance == pytest.approx(simulated, rel=0.01)


def test_bar_resistance_table(models):
    for corner in devices.CORNERS:
        figures = ", ".join(f"{temperature:g} C {models.bar(1.0, 210.0, corner, temperature).resistance / 1e3:.2f} kOhm"
                            for temperature in (-40.0, 27.0, 125.0))
        print(f"rppd 1 x 210 um {corner}: {figures}")
    assert models.bar(1.0, 210.0, "res_wcs").resistance > models.bar(1.0, 210.0, "res_typ").resistance
    assert models.bar(1.0, 210.0, "res_bcs").resistance < models.bar(1.0, 210.0, "res_typ").resistance


# Pole
def test_pole_matches_ac(kit, models, tmp_path):
    bar = models.bar(1.0, 210.0)
    bench = write(tmp_path, "pole.sp", benches.rppd_ac(kit.models, 1.0, 210.0))
    simulated = spice.run(bench, [], tmp_path / "run", kit=kit)["pole_hz"][-1]
    formula = devices.adapter_pole(bar.resistance, benches.NODE_CAPACITANCE, bar.capacitance)
    plain = devices.adapter_pole(bar.resistance, benches.NODE_CAPACITANCE)
    print(f"bar capacitance {bar.capacitance * 1e15:.2f} fF, R {bar.resistance / 1e3:.2f} kOhm")
    print(f"pole: ngspice {simulated / 1e6:.3f} MHz, formula {formula / 1e6:.3f} MHz "
          f"(ratio {formula / simulated:.4f}), without the bar's capacitance {plain / 1e6:.3f} MHz "
          f"(ratio {plain / simulated:.4f})")
    assert formula == pytest.approx(simulated, rel=0.10)
    # The bar's capacitance is large enough that leaving it out misses the window
    assert plain != pytest.approx(simulated, rel=0.10)
    print(f"pole over 4 x {UGB / 1e6:g} MHz UGB: {devices.pole_clears(formula, UGB)}")


def test_pole_limit():
    print("pole check just above and just below 4 x 6 MHz")
    assert devices.pole_clears(24.01e6, 6e6)
    assert not devices.pole_clears(23.99e6, 6e6)
    with pytest.raises(ValueError, match="positive"):
        devices.pole_clears(24e6, 0.0)
    with pytest.raises(ValueError, match="not both zero"):
        devices.adapter_pole(50e3, 0.0, 0.0)


# Offset
def test_offset_formula():
    print("offset formula against a hand calculation")
    # 0.65 V shift, 0.3 % and 0.4 % relative sigmas
    assert devices.offset_3sigma(13e-6, 50e3, 0.003, 0.004) == pytest.approx(3 * math.sqrt(2) * 0.65 * 0.005)
    assert devices.offset_3sigma(13e-6, 50e3, 0.003, 0.004, 1e-5) == pytest.approx(
        3 * math.sqrt(2) * 0.65 * 0.005 / 1.5)
    with pytest.raises(ValueError, match="must not be negative"):
        devices.offset_3sigma(13e-6, 50e3, -0.003, 0.004)
    with pytest.raises(ValueError, match="must be positive"):
        devices.offset_3sigma(0.0, 50e3, 0.003, 0.004)


def test_offset_matches_monte_carlo(kit, models, tmp_path):
    print(f"adapter branch: rppd {benches.BAR_WIDTH:g} x {benches.BAR_LENGTH:g} um, sink sg13_lv_nmos "
          f"W {benches.SINK_WIDTH:g} um L {benches.SINK_LENGTH:g} um ng {benches.SINK_FINGERS}")
    bias = branch_bias(kit, tmp_path / "bias")
    assert bias["shifted"] == pytest.approx(benches.SHIFTED, abs=0.005)
    gm_id = bias["sink_gm"] / bias["sink_id"]
    resistance = models.bar(benches.BAR_WIDTH, benches.BAR_LENGTH).resistance
    current_sigma = models.current_sigma("sg13_lv_nmos", gm_id, benches.SINK_WIDTH, benches.SINK_LENGTH)
    resistor_sigma = models.bar_sigma(benches.BAR_WIDTH, benches.BAR_LENGTH)
    ideal = devices.offset_3sigma(bias["sink_id"], resistance, current_sigma, resistor_sigma)
    estimate = devices.offset_3sigma(bias["sink_id"], resistance, current_sigma, resistor_sigma,
                                     bias["sink_gds"])
    print(f"sigma I {current_sigma * 100:.3f} %, sigma R {resistor_sigma * 100:.4f} %, "
          f"1 + R gds {1 + resistance * bias['sink_gds']:.3f}")
    print(f"estimate 3 sigma: {estimate * 1e3:.3f} mV, {ideal * 1e3:.3f} mV with an ideal sink")

    print(f"monte carlo: {RUNS} runs, seed {SEED}, mos_tt_mismatch and res_typ_mismatch")
    found = run_deck(kit, tmp_path / "mc", benches.offset_mc(kit.models, bias["vgate"], SEED, RUNS))
    offsets = found.get("offset", [])
    assert len(offsets) == RUNS, f"{len(offsets)} offsets printed, expected {RUNS}"
    assert len(set(offsets)) == RUNS, "the runs did not draw anew"
    measured = 3 * statistics.stdev(offsets)
    ratio = measured / estimate
    print(f"monte carlo 3 sigma {measured * 1e3:.3f} mV, mean {statistics.mean(offsets) * 1e3:.3f} mV")
    print(f"ratio monte carlo / estimate {ratio:.3f} (window {WINDOW[0]} to {WINDOW[1]}), "
          f"against the ideal-sink estimate {measured / ideal:.3f}")
    assert WINDOW[0] <= ratio <= WINDOW[1]
    # A missing or an extra sqrt(2) lands outside
    assert not WINDOW[0] <= measured / (estimate / math.sqrt(2)) <= WINDOW[1]
    assert not WINDOW[0] <= measured / (estimate * math.sqrt(2)) <= WINDOW[1]


@pytest.mark.parametrize("kind", ["bar", "sink"])
def test_spread_matches_monte_carlo(kit, models, tmp_path, kind):
    copies, runs = 20, 30
    vgate = 0.0
    if kind == "sink":
        bias = branch_bias(kit, tmp_path / "bias")
        vgate = bias["vgate"]
        estimate = models.current_sigma("sg13_lv_nmos", bias["sink_gm"] / bias["sink_id"],
                                        benches.SINK_WIDTH, benches.SINK_LENGTH)
    else:
        estimate = models.bar_sigma(benches.BAR_WIDTH, benches.BAR_LENGTH)
    print(f"{kind} spread: {copies} copies x {runs} runs, seed {SEED}")
    found = run_deck(kit, tmp_path / "mc", benches.spread_mc(kit.models, kind, SEED, runs, copies, vgate))
    currents = found.get("current", [])
    assert len(currents) == copies * runs
    measured = statistics.stdev(currents) / statistics.mean(currents)
    ratio = measured / estimate
    print(f"{kind} relative sigma: monte carlo {measured * 100:.4f} %, model {estimate * 100:.4f} %, "
          f"ratio {ratio:.3f}")
    assert SPREAD_WINDOW[0] <= ratio <= SPREAD_WINDOW[1]


# Faults
def test_missing_model_file_fails(kit, tmp_path):
    for name, reading in (("sg13g2_moslv_mismatch.lib", lambda found: found.mismatch("sg13_lv_nmos")),
                          ("resistors_mod.lib", lambda found: found.bar(1.0, 210.0)),
                          ("resistors_mod_mismatch.lib", lambda found: found.bar_sigma(1.0, 210.0)),
                          ("cornerCAP.lib", lambda found: found.plate(16.0, 16.0)),
                          ("capacitors_mod.lib", lambda found: found.plate(16.0, 16.0))):
        folder = faults.copy(kit.models, tmp_path / name)
        (folder / name).unlink()
        print(f"reading with {name} removed")
        with pytest.raises(ModelError, match=str(folder / name)):
            reading(Models(folder))


@pytest.mark.parametrize("fault", list(faults.GARBLED))
def test_garbled_model_fails(kit, tmp_path, fault):
    file_name, old, new, reading, message = faults.GARBLED[fault]
    folder = faults.copy(kit.models, tmp_path)
    path = faults.plant(folder, file_name, old, new)
    print(f"reading {reading} with '{old}' planted as '{new}' in {file_name}")
    found = Models(folder)
    call = {"mismatch": lambda: found.mismatch("sg13_lv_nmos"),
            "bar": lambda: found.bar(1.0, 210.0),
            "bar_sigma": lambda: found.bar_sigma(1.0, 210.0),
            "plate": lambda: found.plate(16.0, 16.0)}[reading]
    with pytest.raises(ModelError, match=message) as failure:
        call()
    assert str(path) in str(failure.value)


def test_unknown_names_fail(models):
    print("reading corner, device and kit nokit")
    with pytest.raises(ModelError, match="unknown rppd corner 'nokit'"):
        models.bar(1.0, 210.0, "nokit")
    with pytest.raises(ModelError, match="unknown rppd corner 'nokit'"):
        models.bar_sigma(1.0, 210.0, "nokit")
    with pytest.raises(ModelError, match="unknown MOS device 'nokit'"):
        models.mismatch("nokit")
    with pytest.raises(ModelError, match="unknown cap_cmim corner 'nokit'"):
        models.plate(16.0, 16.0, "nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_bad_sizes_fail(models):
    print("zero bar width and negative sink length")
    with pytest.raises(ValueError, match="positive"):
        models.bar(0.0, 210.0)
    with pytest.raises(ValueError, match="positive"):
        models.current_sigma("sg13_lv_nmos", 10.0, 40.0, -8.0)
    with pytest.raises(ValueError, match="positive"):
        models.plate(16.0, 0.0)
    with pytest.raises(ValueError, match="positive"):
        models.mos_sigmas("sg13_lv_nmos", 40.0, 0.0)
