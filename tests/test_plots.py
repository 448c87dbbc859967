import hashlib
import re
import types

import matplotlib.colors
import numpy as np
import pytest

from moorclock import noise, plots


def write(path, text):
    path.write_text(text)
    return path


def tuning_csv(path, bands=16, descending=False):
    lines = ["band,vctrl,freq_hz,power_w,duty"]
    steps = np.arange(0.20, 0.451, 0.05)
    for code in range(bands):
        for vctrl in (steps[::-1] if descending else steps):
            lines.append(f"{code},{vctrl:.4f},{(8 - 0.4 * code + 4 * (vctrl - 0.2)) * 1e9:.6e},1e-4,0.5")
    return write(path, "\n".join(lines) + "\n")


def phase_csv(path, span_ns, start_ns=50.0):
    edges = (start_ns + np.arange(0, span_ns + 1e-9, 4.0)) * 1e-9
    errors = -200e-12 * np.exp(-(edges - edges[0]) / 40e-9)
    np.savetxt(path, np.column_stack([edges, errors]), delimiter=",", header="ref_edge_s,phase_error_s", comments="")
    return path


def noise_csv(path, ratio=16, names=("ring_thermal", "pump", "reference")):
    freq = np.geomspace(1e6, 1.25e8, 20)
    sources = {name: -110 - 2 * index - 10 * np.log10(1 + (freq / 8e6) ** 2) for index, name in enumerate(names)}
    total = 10 * np.log10(sum(10 ** (values / 10) for values in sources.values()))
    lines = [f"# N = {ratio}, band 5, vctrl 0.3300 V", "freq_hz," + ",".join(sources) + ",total"]
    for k in range(freq.size):
        lines.append(f"{freq[k]:.6e}," + ",".join(f"{values[k]:.2f}" for values in sources.values())
                     + f",{total[k]:.2f}")
    return write(path, "\n".join(lines) + "\n")


# reading

def test_read_csv_reads_columns_and_skips_comments(tmp_path):
    data = plots.read_csv(write(tmp_path / "a.csv", "# run\nx,y\n1,2.5\n3,-4e-3\n"), ("x", "y"))
    assert data["x"] == pytest.approx([1, 3])
    assert data["y"] == pytest.approx([2.5, -4e-3])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("x,y\n", "no rows"),
    ("x,y\n1,2\n1,a\n", "line 3, column y: 'a' is not a number"),
    ("x,y\n1\n", "line 2 has 1 values for 2 columns"),
    ("x,y\n1,2,3\n", "line 2 has 3 values for 2 columns"),
    ("x,z\n1,2\n", "no column y"),
    ("# run\nx,y\n1,nan\n", "line 3, column y: nan is not finite"),
])
def test_read_csv_fails_on_empty_or_garbled_file(tmp_path, text, message):
    path = write(tmp_path / "a.csv", text)
    with pytest.raises(plots.PlotError, match=f"^{path}: {message}"):
        plots.read_csv(path, ("x", "y"))


@pytest.mark.parametrize("data", [b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR\xff\xfe", b"x,y\n1,\x002\n"])
def test_read_csv_names_a_binary_file(tmp_path, data):
    path = tmp_path / "vctrl_transistor.csv"
    path.write_bytes(data)
    with pytest.raises(plots.PlotError, match=f"^{path}: not a text file$"):
        plots.read_csv(path, ("x",))


def test_read_csv_fails_on_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="absent.csv: no such file"):
        plots.read_csv(tmp_path / "absent.csv", ("x",))


# tuning

@pytest.mark.parametrize("descending", [False, True])
def test_tuning_has_one_colour_and_label_per_band(tmp_path, descending):
    data = plots.read_csv(tuning_csv(tmp_path / "tuning.csv", descending=descending), ("band",))
    fig = plots.tuning_figure(data, "test")
    axis = fig.axes[0]
    bands = [line for line in axis.get_lines() if line.get_label().startswith("band ")]
    assert [line.get_label() for line in bands] == [f"band {code}" for code in range(16)]
    assert len({matplotlib.colors.to_hex(line.get_color()) for line in bands}) == 16
    band3 = bands[3]
    assert list(band3.get_xdata()) == pytest.approx([0.20, 0.25, 0.30, 0.35, 0.40, 0.45])
    assert band3.get_ydata()[0] == pytest.approx(8 - 1.2)
    assert band3.get_ydata()[-1] == pytest.approx(8 - 1.2 + 1.0)
    labels = {text.get_text(): text.xy[1] for text in axis.texts}
    assert labels == {"4 GHz": 4.0, "5 GHz": 5.0, "6 GHz": 6.0}
    plots.save(fig, tmp_path / "tuning.png")


# model against the loop

@pytest.mark.parametrize("model_ns, loop_ns", [(1500, 392), (200, 392)])
def test_model_plot_is_clipped_to_the_loop_run(tmp_path, model_ns, loop_ns):
    model = plots.read_csv(phase_csv(tmp_path / "model.csv", model_ns, start_ns=10), ("ref_edge_s",))
    loop = plots.read_csv(phase_csv(tmp_path / "loop.csv", loop_ns), ("ref_edge_s",))
    fig = plots.model_figure(model, loop, "test")
    axis = fig.axes[0]
    lines = {line.get_label(): line for line in axis.get_lines()}
    assert max(lines["model"].get_xdata()) == pytest.approx(min(model_ns, loop_ns))
    assert max(lines["transistors"].get_xdata()) == pytest.approx(loop_ns)
    assert lines["model"].get_ydata()[0] == pytest.approx(-200)
    assert axis.get_xlim() == pytest.approx((0, loop_ns))
    plots.save(fig, tmp_path / "model.png")


# phase noise

def test_noise_plot_keeps_title_and_legend_clear_of_the_curves(tmp_path):
    data, ratio = plots.read_noise(noise_csv(tmp_path / "noise.csv"))
    fig = plots.noise_figure(data, "model bench, tt (runs/model/tt), model with schematic noise", ratio)
    axis = fig.axes[0]
    fig.canvas.draw()
    renderer = fig.canvas.get_renderer()
    frame = axis.get_window_extent(renderer)
    assert not axis.get_legend().get_window_extent(renderer).overlaps(frame)
    assert axis.title.get_window_extent(renderer).y0 >= frame.y1
    assert fig.get_size_inches()[0] >= 7
    total = [line for line in axis.get_lines() if line.get_label() == "total"][0]
    assert list(total.get_ydata()) == pytest.approx(list(data["total"]))
    assert total.get_color() == "k"
    assert axis.get_ylim()[1] > max(data["total"])
    plots.save(fig, tmp_path / "noise.png")


@pytest.mark.parametrize("ratio, carrier", [(16, "4 GHz"), (20, "5 GHz"), (24, "6 GHz")])
def test_noise_plot_names_its_carrier_and_band(tmp_path, ratio, carrier):
    data, found = plots.read_noise(noise_csv(tmp_path / "noise.csv", ratio=ratio))
    assert found == ratio
    title = plots.noise_figure(data, "run", found).axes[0].get_title().replace("\n", " ")
    assert f"at the {carrier} carrier (N = {ratio})" in title
    assert "integrated from 1 to 125 MHz" in title


def test_noise_plot_names_sources_as_the_jitter_budget_does(tmp_path):
    data, ratio = plots.read_noise(noise_csv(tmp_path / "noise.csv", names=noise.SOURCES))
    labels = [line.get_label() for line in plots.noise_figure(data, "run", ratio).axes[0].get_lines()]
    assert labels == [noise.LABELS[name] for name in noise.SOURCES] + ["total"]
    assert "reference" not in labels and "regulator reference and V-to-I" in labels


def test_noise_labels_match_the_datasheet_jitter_table():
    text = (plots.Path(noise.__file__).parents[1] / "doc" / "datasheet.rst").read_text()
    table = text.split("Jitter by source")[1].split("\n\n")[1]
    names = [line.split("* - ", 1)[1] for line in table.splitlines() if "* - " in line]
    assert set(noise.LABELS.values()) <= set(names)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# N = 16, band 5, vctrl 0.3300 V\n", ""), "no '# N = ...' line"),
    (lambda text: text.replace("pump", "pmup"), "column pmup is no source of the jitter budget"),
    (lambda text: "\n".join(text.splitlines()[:-3]) + "\n", "not over the integration band of 1e+06 to 1.25e+08 Hz"),
])
def test_noise_input_that_is_not_a_budget_fails(tmp_path, change, message):
    path = noise_csv(tmp_path / "noise.csv")
    path.write_text(change(path.read_text()))
    with pytest.raises(plots.PlotError, match=re.escape(message)):
        plots.read_noise(path)


def test_noise_plot_reads_what_the_budget_writes(tmp_path):
    psd = {name: np.full(noise.GRID.size, 1e-14 * (index + 1)) for index, name in enumerate(noise.SOURCES)}
    path = tmp_path / "model" / "phase_noise_n20.csv"
    path.parent.mkdir()
    noise.write_spectra(path, psd, types.SimpleNamespace(n=20, band=6, vctrl=0.33))
    data, ratio = plots.read_noise(path, 20)
    assert ratio == 20 and list(data) == ["freq_hz", *noise.SOURCES, "total"]
    assert data["reference"][0] == pytest.approx(10 * np.log10(4e-14 / 2), abs=0.01)
    out = tmp_path / "plots"
    assert plots.main(["committed", "noise", "--out-dir", str(out), "--vco-run", "none", "--loop-run", "none",
                       "--model-run", str(path.parent), "--noise-n", "20"]) == 0
    assert (out / "phase_noise_tt.png").exists()


def test_noise_input_at_another_ratio_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="spectra at N = 20, not N = 16"):
        plots.read_noise(noise_csv(tmp_path / "phase_noise_n16.csv", ratio=20), 16)


# committed plots

def make_runs(tmp_path):
    vco, loop, model = (tmp_path / name for name in ("vco", "loop", "model"))
    for folder in (vco, loop, model):
        folder.mkdir()
    tuning_csv(vco / "tuning.csv")
    phase_csv(loop / "phase_error_model.csv", 1500)
    phase_csv(loop / "phase_error_transistor.csv", 390)
    np.savetxt(loop / "vctrl_transistor.csv", np.column_stack([np.linspace(0, 4e-7, 50), np.full(50, 0.33)]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    noise_csv(model / "phase_noise_n16.csv")
    return ["--vco-run", str(vco), "--loop-run", str(loop), "--model-run", str(model)]


FILES = ("tuning_tt.png", "lock_tt.png", "model_vs_transistor_tt.png", "phase_noise_tt.png")


def digests(folder):
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in sorted(folder.iterdir())}


def test_committed_plots_are_drawn_together(tmp_path, capsys):
    runs = make_runs(tmp_path)
    out = tmp_path / "plots"
    assert plots.main(["committed", "--out-dir", str(out), *runs]) == 0
    assert sorted(digests(out)) == sorted(FILES)
    for name in FILES:
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert capsys.readouterr().err == ""


def test_committed_plots_can_be_chosen(tmp_path):
    runs = make_runs(tmp_path)
    for name in ("vco/tuning.csv", "loop/vctrl_transistor.csv"):
        (tmp_path / name).unlink()
    out = tmp_path / "plots"
    assert plots.main(["committed", "noise", "model", "--out-dir", str(out), *runs]) == 0
    assert sorted(digests(out)) == ["model_vs_transistor_tt.png", "phase_noise_tt.png"]


@pytest.mark.parametrize("name, damage, message", [
    ("loop/phase_error_transistor.csv", lambda path: path.write_text(path.read_text().replace("e-10\n", "e-1O\n", 1)),
     "is not a number"),
    ("loop/vctrl_transistor.csv", lambda path: path.write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00\xff"),
     "not a text file"),
    ("model/phase_noise_n16.csv", lambda path: path.write_text("freq_hz,total\n"), "no rows"),
    ("loop/phase_error_model.csv", lambda path: path.unlink(), "is missing: run make loop"),
])
def test_bad_input_leaves_every_committed_plot_untouched(tmp_path, capsys, name, damage, message):
    runs = make_runs(tmp_path)
    out = tmp_path / "plots"
    assert plots.main(["committed", "--out-dir", str(out), *runs]) == 0
    before = digests(out)
    tuning_csv(tmp_path / "vco" / "tuning.csv", bands=8)
    damage(tmp_path / name)
    capsys.readouterr()
    assert plots.main(["committed", "--out-dir", str(out), *runs]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"plots: {tmp_path / name}") and message in error and error.count("\n") == 1
    assert digests(out) == before


# command line

def test_command_line_draws_every_kind(tmp_path):
    tuning_csv(tmp_path / "tuning.csv")
    phase_csv(tmp_path / "model.csv", 1500)
    phase_csv(tmp_path / "loop.csv", 390)
    np.savetxt(tmp_path / "vctrl.csv", np.column_stack([np.linspace(0, 4e-7, 50), np.full(50, 0.33)]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    noise_csv(tmp_path / "noise.csv")
    for kind, inputs in (("tuning", ["tuning.csv"]), ("lock", ["vctrl.csv", "loop.csv"]),
                         ("model", ["model.csv", "loop.csv"]), ("noise", ["noise.csv"])):
        target = tmp_path / f"{kind}.png"
        assert plots.main([kind, *(str(tmp_path / name) for name in inputs), "--out", str(target)]) == 0
        assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_line_fails_on_a_missing_run_file(tmp_path, capsys):
    target = tmp_path / "noise.png"
    assert plots.main(["noise", str(tmp_path / "phase_noise_n16.csv"), "--out", str(target)]) == 1
    assert "phase_noise_n16.csv" in capsys.readouterr().err
    assert not target.exists()
