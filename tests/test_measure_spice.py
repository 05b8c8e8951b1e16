import shutil
import subprocess

import numpy as np
import pytest

from measure.spice import read_wrdata

TIME = np.array([0.0, 1e-12, 2.5e-12, 4e-12])
A = np.array([0.0, 0.25, 0.75, 1.2])
B = np.array([1.2, 1.1, -0.3, -1.5e-3])


def write(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def row(*values):
    return " ".join(f"{value: .8e}" for value in values)


def singlescale_lines(header=True):
    lines = [" time            v(a)            i(vdd)"] if header else []
    return lines + [row(t, a, b) for t, a, b in zip(TIME, A, B)]


def paired_lines(header=True):
    lines = [" time            v(a)            time            i(vdd)"] if header else []
    return lines + [row(t, a, t, b) for t, a, b in zip(TIME, A, B)]


def check(data):
    np.testing.assert_array_equal(data["time"], TIME)
    np.testing.assert_array_equal(data["v(a)"], A)
    np.testing.assert_array_equal(data["i(vdd)"], B)


@pytest.mark.parametrize("lines", [singlescale_lines, paired_lines])
def test_header(tmp_path, lines):
    data = read_wrdata(write(tmp_path / "out.txt", lines()))
    assert list(data) == ["time", "v(a)", "i(vdd)"]
    check(data)


@pytest.mark.parametrize("lines", [singlescale_lines, paired_lines])
def test_header_and_names(tmp_path, lines):
    check(read_wrdata(write(tmp_path / "out.txt", lines()), names=["v(a)", "i(vdd)"]))


@pytest.mark.parametrize("lines", [singlescale_lines, paired_lines])
def test_no_header_with_names(tmp_path, lines):
    check(read_wrdata(write(tmp_path / "out.txt", lines(header=False)), names=["v(a)", "i(vdd)"]))


def test_names_in_other_case(tmp_path):
    data = read_wrdata(write(tmp_path / "out.txt", singlescale_lines()), names=["V(A)"])
    np.testing.assert_array_equal(data["V(A)"], A)


def test_blank_lines_around(tmp_path):
    check(read_wrdata(write(tmp_path / "out.txt", ["", "  "] + singlescale_lines() + ["", "  "])))
    lines = ["", ""] + singlescale_lines(header=False)
    check(read_wrdata(write(tmp_path / "out.txt", lines), names=["v(a)", "i(vdd)"]))


def test_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    (tmp_path / "deck.sp").write_text("""rc
v1 a 0 pulse(0 1.2 0 10p 10p 0.49n 1n)
r1 a b 1k
c1 b 0 100f
.control
set num_threads=1
tran 5p 3n
set wr_singlescale
set wr_vecnames
wrdata single.txt v(a) v(b) i(v1)
unset wr_singlescale
unset wr_vecnames
wrdata paired.txt v(a) v(b) i(v1)
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    single = read_wrdata(tmp_path / "single.txt", names=["v(a)", "v(b)", "i(v1)"])
    paired = read_wrdata(tmp_path / "paired.txt", names=["v(a)", "v(b)", "i(v1)"])
    for name in ["time", "v(a)", "v(b)", "i(v1)"]:
        np.testing.assert_array_equal(single[name], paired[name])
    assert single["time"][-1] == pytest.approx(3e-9, rel=1e-6, abs=0)
    assert single["v(a)"].max() == pytest.approx(1.2)
    # a source delivering current reads negative
    np.testing.assert_allclose(single["i(v1)"], -(single["v(a)"] - single["v(b)"]) / 1e3, atol=1e-9)


def test_missing_file(tmp_path):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("lines", [[], [""], ["   ", ""], [" time v(a)"]])
def test_empty_file(tmp_path, lines):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "out.txt", lines), names=["v(a)"])


def test_ragged_row(tmp_path):
    lines = singlescale_lines()
    lines[2] = row(TIME[1], A[1])
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "out.txt", lines))


def test_long_row(tmp_path):
    lines = singlescale_lines()
    lines[-1] += " 1.0"
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "out.txt", lines))


@pytest.mark.parametrize("token", ["abc", "1.0e-3x", "nan", "--"])
def test_text_in_number(tmp_path, token):
    lines = singlescale_lines()
    lines[3] = lines[3].rsplit(None, 1)[0] + " " + token
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "out.txt", lines))


def test_missing_name(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "out.txt", singlescale_lines()), names=["v(a)", "v(out)"])


def test_no_header_and_no_names(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "out.txt", singlescale_lines(header=False)))


def test_names_not_fitting_columns(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "out.txt", singlescale_lines(header=False)), names=["v(a)", "v(b)", "v(c)"])


def test_header_not_fitting_columns(tmp_path):
    lines = singlescale_lines()
    lines[0] = " time v(a)"
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "out.txt", lines))


def test_paired_scales_differ(tmp_path):
    lines = paired_lines()
    lines[2] = row(TIME[1], A[1], TIME[1] * 1.5, B[1])
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "out.txt", lines))


@pytest.mark.parametrize("second", [TIME[0] - 1e-9, TIME[2] * 2, float("nan")])
def test_time_not_increasing(tmp_path, second):
    lines = singlescale_lines()
    lines[2] = row(second, A[1], B[1])
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "out.txt", lines))


def test_repeated_time_point_is_dropped(tmp_path):
    lines = singlescale_lines()
    lines.insert(2, row(TIME[0], A[0], B[0]))
    data = read_wrdata(write(tmp_path / "out.txt", lines))
    np.testing.assert_array_equal(data["time"], TIME)


def test_one_repeated_time_point_is_too_few(tmp_path):
    lines = singlescale_lines()[:2]
    lines.append(row(TIME[0], A[0], B[0]))
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "out.txt", lines))
