from pathlib import Path

import numpy as np
import pytest

from measure import rawfile

CASES = Path(__file__).parent / "cases"


def binary_raw(path, names, rows):
    header = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.array(rows, dtype="<f8").tobytes())


def test_ascii_case():
    waves = rawfile.read(CASES / "ramp_ascii_raw.txt")
    assert np.allclose(waves["time"], [0, 1e-9, 2e-9])
    assert np.allclose(rawfile.vector(waves, "a"), [0, 0.9, 1.8])
    assert np.allclose(waves["i(vsup)"], -1e-3)


def test_binary_round_trip(tmp_path):
    binary_raw(tmp_path / "x.raw", ["time", "v(q0)", "x1.wlen"], [[0, 0.1, 1.0], [1e-9, 1.7, 0.0]])
    waves = rawfile.read(tmp_path / "x.raw")
    assert np.allclose(rawfile.vector(waves, "q0"), [0.1, 1.7])
    assert np.allclose(rawfile.vector(waves, "X1.WLEN"), [1.0, 0.0])


def test_short_binary_fails(tmp_path):
    binary_raw(tmp_path / "x.raw", ["time", "v(q0)"], [[0, 0.1], [1e-9, 1.7]])
    data = (tmp_path / "x.raw").read_bytes()
    (tmp_path / "x.raw").write_bytes(data[:-8])
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "x.raw")


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")
    waves = rawfile.read(CASES / "ramp_ascii_raw.txt")
    with pytest.raises(rawfile.RawError):
        rawfile.vector(waves, "q3")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "x.raw").write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "x.raw")
