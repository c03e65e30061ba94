"""The mismatch record's statistics over sample folders."""

import pytest

from helm import records


def sample(run, number, text, name="post.log"):
    folder = run / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / name).write_text(text)
    return folder


def test_known_statistics(tmp_path):
    for number, value in ((1, 1.0), (2, 3.0), (3, 2.0)):
        sample(tmp_path, number, f"dnl_low_lsb = {value}\n")
    figures, failed = records.collect(tmp_path)
    found = records.summary(figures["dnl_low_lsb"])
    assert failed == []
    assert found["mean"] == pytest.approx(2.0)
    assert found["sigma"] == pytest.approx(1.0)
    assert found["bound"] == pytest.approx(5.0)
    assert found["least"] == (1.0, 1) and found["greatest"] == (3.0, 2)


@pytest.mark.parametrize("first, second", [(-0.4, 0.1), (0.1, -0.4)])
def test_bound_of_a_negative_mean_in_either_order(tmp_path, first, second):
    sample(tmp_path, 1, f"zero_low_lsb = {first}\n")
    sample(tmp_path, 2, f"zero_low_lsb = {second}\n")
    found = records.summary(records.collect(tmp_path)[0]["zero_low_lsb"])
    assert found["mean"] == pytest.approx(-0.15)
    assert found["bound"] == pytest.approx(0.15 + 3 * 0.3535533906, rel=1e-6)
    assert found["least"][0] == -0.4 and found["greatest"][0] == 0.1


def test_sample_without_figures_is_listed_as_failed(tmp_path):
    sample(tmp_path, 1, "dnl_low_lsb = 0.1\n")
    sample(tmp_path, 2, "dnl_low_lsb = 0.2\n")
    failed = sample(tmp_path, 3, None)
    figures, found_failed = records.collect(tmp_path)
    assert found_failed == [failed]
    assert len(figures["dnl_low_lsb"]) == 2


def test_run_log_gives_the_lsb_figures_of_a_bench_without_post(tmp_path):
    sample(tmp_path, 1, "Doing analysis at TEMP = 27.000000\nzero_low_lsb = -6.5e-02\n", "run.log")
    sample(tmp_path, 2, "zero_low_lsb = 1.5e-01\n", "run.log")
    figures, failed = records.collect(tmp_path)
    assert list(figures) == ["zero_low_lsb"]
    assert records.summary(figures["zero_low_lsb"])["mean"] == pytest.approx(0.0425)


def test_garbled_figure_fails(tmp_path):
    sample(tmp_path, 1, "dnl_low_lsb = 0.1x\n")
    with pytest.raises(ValueError, match="unreadable figure line"):
        records.collect(tmp_path)


def test_missing_or_empty_run_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no such folder"):
        records.collect(tmp_path / "absent")
    with pytest.raises(ValueError, match="no tt_sample_N folders"):
        records.collect(tmp_path)


def test_one_sample_has_no_sigma():
    with pytest.raises(ValueError, match="two samples"):
        records.summary({1: 0.2})


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert records.main([str(tmp_path / "absent")]) == 1
    assert "no such folder" in capsys.readouterr().err
