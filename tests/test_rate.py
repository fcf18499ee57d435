import numpy as np
import pytest

from tinquell import rate


@pytest.mark.parametrize("mcps", rate.RATES)
def test_streams_are_seeded_and_inside_the_window(mcps):
    times = rate.stream(mcps)
    assert np.array_equal(times, rate.stream(mcps))
    assert times[0] >= rate.START and times[-1] < rate.START + rate.WINDOW
    assert np.all(np.diff(times) >= rate.MIN_SPACING)


def test_stream_rate_is_the_one_asked_for():
    # over 200 seeds the mean count is within 5% of rate x window, not half or twice it
    for mcps in (10, 80):
        counts = [len(rate.stream(mcps, seed)) for seed in range(200)]
        assert np.mean(counts) == pytest.approx(mcps, rel=0.05)


def test_committed_include_matches_its_generator(tmp_path):
    rate.write_include(tmp_path / "photons.spice")
    assert (tmp_path / "photons.spice").read_text() == rate.INCLUDE.read_text()


def write_run(folder, photons, fired, pulsed, stop_ns=1120):
    time = np.arange(0, stop_ns * 1e-9 + 1e-12, 0.05e-9)

    def train(starts, width, high):
        values = np.zeros_like(time)
        for start in starts:
            values[(time >= start) & (time < start + width)] = high
        return values

    columns = [time, train(photons, 0.15e-9, 1.2), train(fired, 1.5e-9, 1.0), train(pulsed, 4e-9, 1.2),
               np.full_like(time, 1.2)]
    lines = [" time v(trig) v(fired) v(pulse) v(en)"]
    lines += [" ".join(f"{x:.10e}" for x in row) for row in zip(*columns)]
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(f"* rate\n.tran 100p {stop_ns}n\n.end\n")


def test_tally_counts_against_the_stream(tmp_path):
    photons = rate.stream(10)
    # every photon fires; the third gives no pulse
    pulsed = [when + 1.5e-9 for index, when in enumerate(photons) if index != 2]
    write_run(tmp_path, photons, photons + 0.1e-9, pulsed)
    figures = rate.tally(tmp_path, 10, 1.2)
    assert (figures["photons"], figures["firings"], figures["pulses"], figures["miscounts"]) == (10, 10, 9, 1)
    assert figures["incident_mcps"] == pytest.approx(10) and figures["count_mcps"] == pytest.approx(9)


def test_tally_fails_when_the_stream_is_not_the_one_run(tmp_path):
    photons = rate.stream(20)
    write_run(tmp_path, photons, photons + 0.1e-9, photons + 1.5e-9)
    with pytest.raises(rate.waves.WaveformError, match="triggers seen"):
        rate.tally(tmp_path, 10, 1.2)


def test_tally_fails_on_a_truncated_run(tmp_path):
    photons = rate.stream(10)
    write_run(tmp_path, photons, photons + 0.1e-9, photons + 1.5e-9, stop_ns=1120)
    (tmp_path / "run.sp").write_text("* rate\n.tran 100p 1200n\n.end\n")
    with pytest.raises(rate.waves.WaveformError, match="ends at"):
        rate.tally(tmp_path, 10, 1.2)


def test_cli_rejects_a_rate_with_no_stream(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_RATE", "30")
    assert rate.main(["tally"]) == 1
    assert "no stream" in capsys.readouterr().err


def test_record_collects_and_sorts(tmp_path):
    for mcps, pulses in ((40, 37), (10, 10)):
        run = tmp_path / "spec" / "rate" / f"tt_rate_{mcps}.0"
        run.mkdir(parents=True)
        run.joinpath("post.log").write_text(
            f"rate_mcps = {mcps}\nphotons = {mcps}\nfirings = {pulses}\npulses = {pulses}\nmiscounts = 0\n"
            f"incident_mcps = {mcps}\ncount_mcps = {pulses}\n")
    rate.record(tmp_path, tmp_path / "points.csv", "test")
    points = rate.read_points(tmp_path / "points.csv")
    assert [(point["rate_mcps"], point["count_mcps"]) for point in points] == [(10, 10), (40, 37)]


def test_record_fails_on_a_garbled_log(tmp_path):
    run = tmp_path / "spec" / "rate" / "tt_rate_10.0"
    run.mkdir(parents=True)
    run.joinpath("post.log").write_text("error: the counter gave no reading\n")
    with pytest.raises(ValueError, match="no rate_mcps"):
        rate.record(tmp_path, tmp_path / "points.csv", "test")
    with pytest.raises(ValueError, match="no rate runs"):
        rate.record(tmp_path / "absent", tmp_path / "points.csv", "test")
