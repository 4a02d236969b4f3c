from pathlib import Path

import numpy as np
import pytest

from knitbandgap import measure, plots

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def sweep_log(vrefs, words=None, extra=""):
    words = range(64) if words is None else words
    lines = []
    for vref, word in zip(vrefs, words):
        lines += [f"vend                =  {vref:.6e}", f"bits                =  {word:.6e}"]
    millivolts = np.array(vrefs) * 1e3
    lines += [f"vref_min_mv = {millivolts.min():.10e}", f"vref_max_mv = {millivolts.max():.10e}",
              f"vref_untrimmed_mv = {millivolts[32]:.10e}", extra]
    return "\n".join(lines) + "\n"


# wrdata files

def test_wrdata_reads_scale_and_column():
    frequencies, columns = plots.wrdata(CASES / "rising.dat", ["psrr_db"])
    assert frequencies.tolist() == [10, 100, 1e3, 1e4]
    assert columns["psrr_db"].tolist() == [0, 20, 40, 60]


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "flat_scale.dat", "absent.dat"])
def test_wrdata_fails_on_a_bad_file(case):
    with pytest.raises(measure.MeasureError):
        plots.wrdata(CASES / case, ["psrr_db"])


def test_wrdata_fails_on_other_vectors():
    with pytest.raises(measure.MeasureError, match="not onoise_spectrum"):
        plots.wrdata(CASES / "rising.dat", ["onoise_spectrum"])


def test_wrdata_fails_on_an_empty_file(tmp_path):
    (tmp_path / "empty.dat").write_text("\n")
    with pytest.raises(measure.MeasureError, match="empty"):
        plots.wrdata(tmp_path / "empty.dat", ["psrr_db"])


def test_wrdata_fails_on_a_header_alone(tmp_path):
    (tmp_path / "header.dat").write_text(" frequency  psrr_db\n 1.0e+01  6.0e+01\n")
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        plots.wrdata(tmp_path / "header.dat", ["psrr_db"])


# reading off a curve

def test_at_frequency_interpolates_in_log_frequency():
    frequencies, columns = plots.wrdata(CASES / "rising.dat", ["psrr_db"])
    assert plots.at_frequency(frequencies, columns["psrr_db"], 1e3) == pytest.approx(40)
    # halfway between 100 Hz and 1 kHz in log frequency, not in frequency
    assert plots.at_frequency(frequencies, columns["psrr_db"], 10 ** 2.5) == pytest.approx(30)


@pytest.mark.parametrize("frequency", [5.0, 2e4])
def test_at_frequency_fails_outside_the_curve(frequency):
    with pytest.raises(measure.MeasureError, match="outside"):
        plots.at_frequency([10, 100], [1, 2], frequency)


# printed values

def test_repeated_keeps_the_order_of_the_log():
    text = "settle_us = 4.9\nbias_settle_us = 0.5\nsettle_us = 12.4\n"
    assert plots.repeated(text, "settle_us") == [4.9, 12.4]


def test_once_fails_on_a_repeated_or_garbled_value():
    with pytest.raises(measure.MeasureError, match="2 times"):
        plots.once("vn_uvrms = 75.6\nvn_uvrms = 75.7\n", "vn_uvrms")
    with pytest.raises(measure.MeasureError):
        plots.once("vn_uvrms = 7x.6\n", "vn_uvrms")
    with pytest.raises(measure.MeasureError, match="0 times"):
        plots.once("vn_total = 75.6\n", "vn_uvrms")


# trim sweep

def test_trim_sweep_gives_millivolts_falling_with_the_code():
    vrefs = 0.624 - 0.0008 * np.arange(64)
    found = plots.trim_sweep(sweep_log(vrefs))
    assert found[0] == pytest.approx(624.0)
    assert found[63] == pytest.approx(573.6)
    assert found[32] == pytest.approx(598.4)


def test_trim_sweep_fails_on_a_missing_code():
    vrefs = 0.624 - 0.0008 * np.arange(64)
    text = sweep_log(vrefs).replace("vend                =  5.736000e-01\n", "", 1)
    with pytest.raises(measure.MeasureError, match="63 Vref"):
        plots.trim_sweep(text)


def test_trim_sweep_fails_on_a_miscounted_pin():
    vrefs = 0.624 - 0.0008 * np.arange(64)
    words = list(range(64))
    words[5] = 4
    with pytest.raises(measure.MeasureError, match="count"):
        plots.trim_sweep(sweep_log(vrefs, words))


def test_trim_sweep_fails_when_the_bench_summary_disagrees():
    vrefs = 0.624 - 0.0008 * np.arange(64)
    text = sweep_log(vrefs).replace("vref_min_mv = 5.736", "vref_min_mv = 5.746")
    with pytest.raises(measure.MeasureError, match="vref_min_mv"):
        plots.trim_sweep(text)


# values.csv

def test_samples_reads_each_sample_and_skips_the_nominal_row():
    found = plots.samples((CASES / "values.csv").read_text(), "trimmed_vref", 3)
    assert {sample: value for sample, (_, value) in found.items()} == {1: 600.341095, 2: 599.617554, 3: 600.125}
    assert found[2][0] == "tt temp=27 vdd=1.2 sample 2"


def test_samples_fails_on_a_missing_sample():
    with pytest.raises(measure.MeasureError, match="lacks sample 2"):
        plots.samples((CASES / "missing_sample.csv").read_text(), "trimmed_vref", 3)


def test_samples_fails_on_a_garbled_value():
    with pytest.raises(measure.MeasureError, match="not a number"):
        plots.samples((CASES / "garbled_value.csv").read_text(), "trimmed_vref", 3)


def test_samples_fails_on_a_repeated_or_extra_sample():
    text = (CASES / "values.csv").read_text()
    with pytest.raises(measure.MeasureError, match="twice"):
        plots.samples(text + "trimmed_vref,tt temp=27 vdd=1.2 sample 3,600.1,mV,schematic\n", "trimmed_vref", 3)
    with pytest.raises(measure.MeasureError, match="4 samples"):
        plots.samples(text + "trimmed_vref,tt temp=27 vdd=1.2 sample 4,600.1,mV,schematic\n", "trimmed_vref", 3)


def test_samples_fails_on_another_table():
    with pytest.raises(measure.MeasureError, match="columns"):
        plots.samples("name,value\ntrimmed_vref,600\n", "trimmed_vref", 1)
    with pytest.raises(measure.MeasureError, match="columns"):
        plots.samples("", "trimmed_vref", 1)


# spread of the histograms

def test_spread_gives_mean_and_sample_sigma():
    mean, sigma, _ = plots.spread([598.0, 602.0])
    assert mean == pytest.approx(600.0)
    assert sigma == pytest.approx(2 * np.sqrt(2))


@pytest.mark.parametrize("values, worst", [([599.0, 602.5], 1), ([602.5, 599.0], 0),
                                           ([596.0, 601.0], 0), ([601.0, 596.0], 1)])
def test_spread_picks_the_sample_farthest_from_600_mv(values, worst):
    assert plots.spread(values)[2] == worst


@pytest.mark.parametrize("values", [[600.0], [600.0, float("nan")], []])
def test_spread_fails_on_too_few_or_bad_samples(values):
    with pytest.raises(measure.MeasureError):
        plots.spread(values)


# bench copies

def test_edited_inserts_after_each_match_and_replaces():
    text = "a\n  save vref x\nb\n  save vref y\n"
    assert plots.edited(text, r"^(\s*)save vref ", 2, r"\1save vref vdd ", ["c"]) == \
        "a\n  save vref vdd x\nc\nb\n  save vref vdd y\nc\n"


def test_edited_fails_when_the_bench_changed():
    with pytest.raises(plots.PlotError, match="0 lines"):
        plots.edited("a\nb\n", r"^let psrr_db = ", 1, None, ["wrdata psrr.dat psrr_db"])


@pytest.mark.parametrize("name, edits, written", [
    ("psrr", plots.PSRR_EDITS, "wrdata psrr.dat psrr_db"),
    ("noise", plots.NOISE_EDITS, "wrdata noise.dat onoise_spectrum"),
    ("startup", plots.STARTUP_EDITS, "wrdata startup.dat v(vdd) v(vref)"),
])
def test_the_edits_fit_the_benches(tmp_path, name, edits, written):
    deck = plots.Own(name, "tt", tmp_path, {}, edits).deck()
    lines = deck.splitlines()
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert written in lines
    assert lines.index(written) > lines.index(".control")
    benches = [line.split('"')[1] for line in lines[3:] if line.startswith(".include")]
    assert benches and all(Path(path).is_file() for path in benches)


# whole reads

EXTRACTED_CELLS = "* knit_npn, extracted by the project\n* knit_res, extracted by Magic\n* knit_pair, extracted by Magic\n"


def trimmed_runs(root, count, skip=None):
    spec = root / "trimmed/spec"
    lines = ["row,where,value,unit,netlist"]
    for sample in range(1, count + 1):
        after = 600 + 0.1 * sample
        lines.append(f"trimmed_vref,tt temp=27 vdd=1.2 sample {sample},{after},mV,schematic")
        if sample == skip:
            continue
        folder = spec / f"trimmed/tt_temp_27_vdd_1.2_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED_CELLS)
        (folder / "command.log").write_text(f"code = 30\nvref_untrimmed_mv = {590 + sample}\nvref_mv = {after}\n")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return root / "trimmed"


def test_trimmed_pairs_each_sample_before_and_after(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "SAMPLES", 3)
    before, after = plots.trimmed(trimmed_runs(tmp_path, 3))
    assert before.tolist() == [591, 592, 593]
    assert after == pytest.approx([600.1, 600.2, 600.3])


def test_trimmed_fails_on_a_missing_run_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "SAMPLES", 3)
    with pytest.raises(plots.PlotError, match="no run folder of trimmed sample 2"):
        plots.trimmed(trimmed_runs(tmp_path, 3, skip=2))


def test_trimmed_fails_on_a_schematic_core(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "SAMPLES", 2)
    out = trimmed_runs(tmp_path, 2)
    (out / "spec/trimmed/tt_temp_27_vdd_1.2_sample_2/cells.spice").write_text("* knit_npn\n* knit_res\n* knit_pair\n")
    with pytest.raises(plots.PlotError, match="knit_npn, extracted by"):
        plots.trimmed(out)


def test_main_draws_nothing_from_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "OUT", tmp_path / "build")
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(plots, "simulate", lambda: (tmp_path / "build").mkdir())
    assert plots.main() == 1
    message = capsys.readouterr().err
    assert message.startswith("plots failed: no tempco run at tt") and message.count("\n") == 1
    assert not list((tmp_path / "doc").iterdir())


def test_main_stops_on_a_failed_simulation(tmp_path, monkeypatch, capsys):
    def failed():
        raise plots.PlotError("signoff sim tempco exited with 1, see build/plots/tempco.log")

    monkeypatch.setattr(plots, "DOC", tmp_path)
    monkeypatch.setattr(plots, "simulate", failed)
    assert plots.main() == 1
    assert capsys.readouterr().err == "plots failed: signoff sim tempco exited with 1, see build/plots/tempco.log\n"
    assert not list(tmp_path.iterdir())
