"""Slew waveform plot"""

import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy
import pytest

from wrasse.study import slew_plot

ROOT = Path(__file__).resolve().parent.parent
NAMESPACE = "{http://www.w3.org/2000/svg}"
# Synthetic run: 1 ns steps over 8 us
STEP = 1e-9
TIMES = numpy.arange(8001) * STEP


def ramp(times, points):
    """A piecewise linear trace through (time, volt) points."""
    return numpy.interp(times, [time for time, _ in points], [volt for _, volt in points])


def synthetic(times=TIMES):
    """Waves whose inp spans 0 to 1.2 V across each plotted window, the gates inside it."""
    inp = ramp(times, [(0, 0.0), (1.9e-6, 0.0), (2.6e-6, 1.2), (4.9e-6, 1.2), (5.6e-6, 0.0), (8e-6, 0.0)])
    out = ramp(times, [(0, 0.1), (2.0e-6, 0.1), (2.1e-6, 1.1), (5.0e-6, 1.1), (5.1e-6, 0.1), (8e-6, 0.1)])
    vip = ramp(times, [(0, 0.4), (2.0e-6, 0.4), (2.05e-6, 0.9), (2.3e-6, 0.4), (5.0e-6, 0.4), (5.05e-6, 0.1),
                       (5.3e-6, 0.4), (8e-6, 0.4)])
    vin = ramp(times, [(0, 0.4), (2.0e-6, 0.4), (2.05e-6, 0.6), (2.3e-6, 0.4), (5.0e-6, 0.4), (5.05e-6, 0.2),
                       (5.3e-6, 0.4), (8e-6, 0.4)])
    return {"time": numpy.asarray(times, dtype=float), "inp": inp, "out": out, "vip": vip, "vin": vin}


def write(path, rows, header=slew_plot.COLUMNS):
    """A wrdata-like file: a header of names and rows of fields."""
    lines = [" ".join(header)] + [" ".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def rows(waves):
    return [[f"{waves[name][index]:.7e}" for name in ("time",) + slew_plot.TRACES]
            for index in range(len(waves["time"]))]


def results():
    waves = synthetic()
    return {corner: {"figures": {"sr_rise_vus": 9.0, "sr_fall_vus": 8.5}, "waves": waves}
            for corner in slew_plot.CORNERS}


def polyline(text, group, trace):
    """The px points of one trace in one panel group of the SVG."""
    root = ElementTree.fromstring(text)
    for element in root.iter(f"{NAMESPACE}g"):
        if element.get("id") == group:
            for line in element.iter(f"{NAMESPACE}polyline"):
                if line.get("class") == trace:
                    return [tuple(float(value) for value in pair.split(",")) for pair in line.get("points").split()]
    raise AssertionError(f"no polyline {trace} in {group}")


# Reader

def test_reader_takes_a_full_run(tmp_path):
    path = write(tmp_path / "waves.txt", rows(synthetic()))
    waves = slew_plot.read_waves(path)
    print(f"read {len(waves['time'])} rows, {waves['time'][0]:g} to {waves['time'][-1]:g} s")
    assert len(waves["time"]) == len(TIMES)
    assert waves["vip"][2050] == pytest.approx(0.9)


def test_reader_fails_on_a_missing_file(tmp_path):
    print("reading a file that is not there")
    with pytest.raises(slew_plot.PlotError, match="no waveform file"):
        slew_plot.read_waves(tmp_path / "waves.txt")


def test_reader_fails_on_an_empty_file(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("\n")
    print("reading an empty file")
    with pytest.raises(slew_plot.PlotError, match="empty"):
        slew_plot.read_waves(path)


def test_reader_fails_on_a_header_alone(tmp_path):
    path = write(tmp_path / "waves.txt", [])
    print("reading a header without rows")
    with pytest.raises(slew_plot.PlotError, match="too few"):
        slew_plot.read_waves(path)


def test_reader_fails_on_a_wrong_header(tmp_path):
    header = slew_plot.COLUMNS[:-1] + ("v(x1.vref)",)
    path = write(tmp_path / "waves.txt", rows(synthetic()), header)
    print("reading a file with v(x1.vref) for v(x1.vin)")
    with pytest.raises(slew_plot.PlotError, match="header"):
        slew_plot.read_waves(path)


@pytest.mark.parametrize("drop", [True, False], ids=["short row", "long row"])
def test_reader_fails_on_a_wrong_column_count(tmp_path, drop):
    table = rows(synthetic())
    table[100] = table[100][:-1] if drop else table[100] + ["0.0"]
    path = write(tmp_path / "waves.txt", table)
    print(f"row 100 with {len(table[100])} fields")
    with pytest.raises(slew_plot.PlotError, match=r":102: \d columns, not 5"):
        slew_plot.read_waves(path)


@pytest.mark.parametrize("garbled", ["4.0e-0x", "nan", "inf", "--"])
def test_reader_fails_on_a_garbled_number(tmp_path, garbled):
    table = rows(synthetic())
    table[500][3] = garbled
    path = write(tmp_path / "waves.txt", table)
    print(f"vip of row 500 is '{garbled}'")
    with pytest.raises(slew_plot.PlotError, match="number"):
        slew_plot.read_waves(path)


def test_reader_fails_when_time_runs_backwards(tmp_path):
    table = rows(synthetic())
    table[10][0], table[11][0] = table[11][0], table[10][0]
    path = write(tmp_path / "waves.txt", table)
    print("rows 10 and 11 swapped in time")
    with pytest.raises(slew_plot.PlotError, match="backwards"):
        slew_plot.read_waves(path)


@pytest.mark.parametrize("times, passes", [
    (TIMES, True),
    (TIMES[:-1], False),
    (numpy.append(TIMES[:-1], 8e-6 * (1 - 2 * slew_plot.SPAN_SLACK)), False),
    (numpy.append(TIMES[:-1], 8e-6 * (1 - 0.5 * slew_plot.SPAN_SLACK)), True),
    (TIMES[1:], False),
], ids=["0 to 8 us", "ends 1 ns short", "ends just past the slack", "ends within the slack", "starts at 1 ns"])
def test_reader_checks_the_span(tmp_path, times, passes):
    path = write(tmp_path / "waves.txt", rows(synthetic(times)))
    print(f"data from {times[0]:.9g} to {times[-1]:.9g} s")
    if passes:
        assert slew_plot.read_waves(path)["time"][-1] == pytest.approx(times[-1])
    else:
        with pytest.raises(slew_plot.PlotError, match="span"):
            slew_plot.read_waves(path)


# Deck

def test_deck_writes_the_nodes_before_endc():
    text = slew_plot.deck(slew_plot.BENCH.read_text())
    lines = [line.strip() for line in text.splitlines()]
    wrdata = next(index for index, line in enumerate(lines) if line.startswith("wrdata"))
    print(lines[wrdata])
    assert lines[wrdata].split()[1:] == [slew_plot.DATA] + list(slew_plot.COLUMNS[1:])
    assert lines[wrdata + 1] == ".endc"
    assert lines.index("set wr_singlescale") < wrdata and lines.index("set wr_vecnames") < wrdata


@pytest.mark.parametrize("text", ["title\n.control\ntran 1n 1u\n.end\n", "title\ntran 1n 1u\n.endc\n.end\n",
                                  "title\n.endc\n.control\n.end\n"],
                         ids=["no endc", "no control", "endc first"])
def test_deck_fails_without_one_control_section(text):
    print(f"deck of {len(text.splitlines())} lines")
    with pytest.raises(slew_plot.PlotError, match="control"):
        slew_plot.deck(text)


# Excursion

@pytest.mark.parametrize("values, expected", [
    ([0.4, 0.7, 0.3], 0.3),
    ([0.4, 0.3, 0.7], 0.3),
    ([0.4, 0.1, 0.5], -0.3),
    ([0.4, 0.5, 0.1], -0.3),
], ids=["above then below", "below then above", "below then above, below larger", "above then below, below larger"])
def test_excursion_picks_the_largest_magnitude(values, expected):
    times = [0.0, 1.0, 2.0]
    found = slew_plot.excursion(times, values, 0.0, 2.0, 0.4)
    print(f"{values} from 0.4 V: {found:+.3f} V")
    assert found == pytest.approx(expected)


def test_excursion_keeps_to_its_window():
    found = slew_plot.excursion([0.0, 1.0, 2.0, 3.0], [0.4, 0.5, 0.45, 1.4], 0.0, 2.0, 0.4)
    print(f"1.4 V at 3 s outside 0 to 2 s: {found:+.3f} V")
    assert found == pytest.approx(0.1)


def test_excursion_fails_on_an_empty_window():
    print("no point between 5 and 6 s")
    with pytest.raises(slew_plot.PlotError, match="no point"):
        slew_plot.excursion([0.0, 1.0], [0.4, 0.5], 5.0, 6.0, 0.4)


def test_edge_summary_of_the_synthetic_gates():
    waves = synthetic()
    rising = slew_plot.edge_summary(waves, 2e-6, (1.9e-6, 2.6e-6))
    falling = slew_plot.edge_summary(waves, 5e-6, (4.9e-6, 5.6e-6))
    print(f"rising {rising}, falling {falling}")
    assert rising["vip"] == pytest.approx((0.4, 0.5)) and rising["vin"] == pytest.approx((0.4, 0.2))
    assert falling["vip"] == pytest.approx((0.4, -0.3)) and falling["vin"] == pytest.approx((0.4, -0.2))


# Drawing

def test_panel_maps_its_corners():
    panel = slew_plot.Panel(60, 80, 360, 200, (1.9e-6, 2.6e-6), (-0.2, 1.2))
    print("lower-left, upper-right and middle of a 360 x 200 px panel at (60, 80)")
    assert panel.point(1.9e-6, -0.2) == pytest.approx((60, 280))
    assert panel.point(2.6e-6, 1.2) == pytest.approx((420, 80))
    assert panel.point(2.25e-6, 0.5) == pytest.approx((240, 180))


def test_simplify_drops_a_straight_run_and_keeps_a_spike():
    straight = [(x, 2.0 * x) for x in range(100)]
    spike = [(x, 50.0 if x == 40 else 0.0) for x in range(100)]
    kept_straight, kept_spike = slew_plot.simplify(straight), slew_plot.simplify(spike)
    print(f"straight: {len(kept_straight)} of 100 points, spike: {len(kept_spike)} of 100")
    assert [tuple(point) for point in kept_straight] == [(0, 0), (99, 198)]
    assert (40, 50) in [tuple(point) for point in kept_spike]


def test_figure_maps_the_window_ends_to_the_panel_corners():
    text = slew_plot.figure(results())
    assert slew_plot.volt_range(results()) == pytest.approx((0.0, 1.2))
    left, top = slew_plot.LEFT, slew_plot.TOP
    bottom, right = top + slew_plot.PANEL_HEIGHT, left + slew_plot.PANEL_WIDTH
    rising = polyline(text, "tt_rising", "inp")
    print(f"tt rising inp from {rising[0]} to {rising[-1]} in {len(rising)} points")
    assert rising[0] == pytest.approx((left, bottom)) and rising[-1] == pytest.approx((right, top))
    # The falling column, and the lower row
    shift = slew_plot.PANEL_WIDTH + slew_plot.COLUMN_GAP
    drop = slew_plot.PANEL_HEIGHT + slew_plot.ROW_GAP
    falling = polyline(text, "ss_cold_falling", "inp")
    print(f"ss_cold falling inp from {falling[0]} to {falling[-1]}")
    assert falling[0] == pytest.approx((left + shift, top + drop))
    assert falling[-1] == pytest.approx((right + shift, bottom + drop))
    # The peak of vip, 0.9 V at 2.05 us
    peak = slew_plot.Panel(left, top, slew_plot.PANEL_WIDTH, slew_plot.PANEL_HEIGHT, (1.9e-6, 2.6e-6),
                           (0.0, 1.2)).point(2.05e-6, 0.9)
    assert min(polyline(text, "tt_rising", "vip"), key=lambda point: point[1]) == pytest.approx(peak, abs=0.05)


def test_figure_is_one_well_formed_generated_svg():
    text = slew_plot.figure(results())
    first = text.splitlines()[0]
    print(first)
    print(f"{len(text.encode())} bytes")
    assert first == ("<!-- Generated by 'python3 -m wrasse.study.slew_plot' from benches/buffer/slew.sp "
                     "and cells/buffer.spice; do not edit. -->")
    root = ElementTree.fromstring(text)
    assert root.tag == f"{NAMESPACE}svg"
    groups = [element.get("id") for element in root.iter(f"{NAMESPACE}g")]
    assert groups == ["tt_rising", "tt_falling", "ss_cold_rising", "ss_cold_falling"]
    assert len(text.encode()) < 60000
    assert slew_plot.figure(results()) == text


def test_figure_titles_carry_the_slew_and_the_excursions():
    text = slew_plot.figure(results())
    root = ElementTree.fromstring(text)
    words = [element.text for element in root.iter(f"{NAMESPACE}text")]
    print("\n".join(word for word in words if "edge" in word or "excursion" in word))
    assert "tt, rising edge, sr_rise_vus = 9.00 V/us" in words
    assert "ss_cold, falling edge, sr_fall_vus = 8.50 V/us" in words
    assert "largest excursion from the dashed level: vip +500 mV, vin +200 mV" in words
    assert "largest excursion from the dashed level: vip -300 mV, vin -200 mV" in words
    for name in slew_plot.TRACES:
        assert name in words


# Runs without ngspice

def test_corners_come_from_the_limits_file(tmp_path):
    settings = slew_plot.corner_settings()
    print(settings)
    assert (settings["tt"]["process"], settings["tt"]["temp"]) == ("tt", 27)
    assert (settings["ss_cold"]["process"], settings["ss_cold"]["temp"], settings["ss_cold"]["res"]) == ("ss", -40, "wcs")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(slew_plot.PlotError, match="no corner ss_cold"):
        slew_plot.corner_settings(limits)


def test_main_fails_when_a_run_writes_no_waves(tmp_path, monkeypatch, capsys):
    def run(bench, cells, folder, **settings):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return {"sr_rise_vus": [9.0], "sr_fall_vus": [8.5]}

    monkeypatch.setattr(slew_plot.spice, "run", run)
    target = tmp_path / "slew.svg"
    status = slew_plot.main([str(tmp_path / "runs"), str(target)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "no waveform file" in error and not target.exists()


def test_main_fails_on_a_missing_figure(tmp_path, monkeypatch, capsys):
    def run(bench, cells, folder, **settings):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        write(folder / slew_plot.DATA, rows(synthetic()))
        return {"sr_rise_vus": [9.0]}

    monkeypatch.setattr(slew_plot.spice, "run", run)
    target = tmp_path / "slew.svg"
    status = slew_plot.main([str(tmp_path / "runs"), str(target)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "0 values of sr_fall_vus" in error and not target.exists()


def test_main_writes_the_figure_of_its_runs(tmp_path, monkeypatch):
    netlists = []

    def run(bench, cells, folder, **settings):
        netlists.append(list(cells))
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        write(folder / slew_plot.DATA, rows(synthetic()))
        return {"sr_rise_vus": [9.0], "sr_fall_vus": [8.5]}

    monkeypatch.setattr(slew_plot.spice, "run", run)
    target = tmp_path / "slew.svg"
    assert slew_plot.main([str(tmp_path / "runs"), str(target)]) == 0
    print(f"wrote {target.stat().st_size} bytes")
    # Draw the same waves as read back from one run's file
    waves = slew_plot.read_waves(tmp_path / "runs" / "tt" / slew_plot.DATA)
    expected = {corner: {"figures": {"sr_rise_vus": 9.0, "sr_fall_vus": 8.5}, "waves": waves}
                for corner in slew_plot.CORNERS}
    assert target.read_text() == slew_plot.figure(expected)
    # Both corners run the one copy of the netlist
    assert netlists == [[tmp_path / "runs" / "buffer.spice"]] * 2
