# Gray tree checker tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tree_check  # noqa: E402


def word(text):
    return tuple(int(bit) for bit in text)


def test_codes_give_gray():
    # check a few codes against the Gray table
    expected = {0: (0, 0, 0, 0), 1: (0, 0, 0, 1), 2: (0, 0, 1, 1), 5: (0, 1, 1, 1), 8: (1, 1, 0, 0), 15: (1, 0, 0, 0)}
    for code, gray in expected.items():
        assert tree_check.gray_word(tree_check.thermometer(code)) == gray


def test_every_code_is_one_step_apart():
    # check that neighbouring codes differ in exactly one Gray bit
    words = [tree_check.gray_word(tree_check.thermometer(code)) for code in range(16)]
    assert len(set(words)) == 16
    for low, high in zip(words, words[1:]):
        assert sum(a != b for a, b in zip(low, high)) == 1


def test_bubble_below_boundary():
    # code 5 with t4 wrong reads as Gray 0011
    bubble = word("111010000000000")
    assert tree_check.gray_word(bubble) == (0, 0, 1, 1)


def test_vectors_cover_codes_and_bubbles():
    # check the sixteen codes and 240 single bubbles
    vectors = tree_check.vector_set()
    assert len(vectors) == 16 + 16 * 15
    assert tree_check.thermometer(15) in vectors
    assert tree_check.missing_vectors(vectors) == []
    assert len(tree_check.missing_vectors(vectors[:16])) > 0


def pipeline(latency):
    """Every test vector after two settling cycles, and the words of a tree with the given latency."""
    inputs = [tree_check.thermometer(0)] * 2 + tree_check.vector_set() + [tree_check.thermometer(0)] * 8
    outputs = [(0, 0, 0, 0, 0)] * latency + [tree_check.gray_word(bits) + (cycle % 2,) for cycle, bits in enumerate(inputs)]
    return inputs, outputs[:len(inputs)]


def test_latency_and_errors():
    # find the latency of a clean pipeline
    inputs, outputs = pipeline(3)
    assert tree_check.find_latency(inputs, outputs)[:2] == (3, 0)

    # flip one Gray bit
    outputs[20] = (1 - outputs[20][0],) + outputs[20][1:]
    assert tree_check.find_latency(inputs, outputs)[:2] == (3, 1)

    # hold the half-rate clock for one cycle, which spoils two words
    outputs[30] = outputs[30][:4] + (outputs[29][4],)
    assert tree_check.find_latency(inputs, outputs)[:2] == (3, 3)


def test_short_run_fails():
    # cut the run before the last vectors come out
    inputs, outputs = pipeline(3)
    with pytest.raises(tree_check.CheckError):
        tree_check.find_latency(inputs[:-12], outputs[:-12])


def test_undecided_bit_counts_as_error():
    # leave one output bit inside the margin
    inputs = [tree_check.thermometer(code % 16) for code in range(20)]
    outputs = [tree_check.gray_word(bits) + (cycle % 2,) for cycle, bits in enumerate(inputs)]
    outputs[10] = (None,) + outputs[10][1:]
    assert tree_check.count_errors(inputs, outputs, 0)[0] == 1


def test_missing_wave_file_fails(tmp_path, monkeypatch):
    # run the script on an empty folder
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tree_check.main() != 0
    with pytest.raises(tree_check.CheckError):
        tree_check.read_waves(tmp_path / "tree.dat")


def test_garbled_wave_file_fails(tmp_path, monkeypatch, capsys):
    # write a header and a broken line
    header = " ".join(tree_check.COLUMNS)
    good = " ".join(["0"] * len(tree_check.COLUMNS))
    (tmp_path / "tree.dat").write_text(f"{header}\n{good}\n1e-12 0.1 nan\n")
    (tmp_path / "vce.txt").write_text('"1.2 1.1"\n')
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tree_check.main() != 0
    assert "code_errors" not in capsys.readouterr().out

    # write a header that names other columns
    (tmp_path / "tree.dat").write_text(f"time v(out)\n{good}\n")
    with pytest.raises(tree_check.CheckError):
        tree_check.read_waves(tmp_path / "tree.dat")


def test_flat_clock_fails(tmp_path):
    # write waves in which nothing switches
    header = " ".join(tree_check.COLUMNS)
    rows = [" ".join([f"{step * 1e-12:g}"] + ["0.2"] * (len(tree_check.COLUMNS) - 1)) for step in range(100)]
    (tmp_path / "tree.dat").write_text("\n".join([header] + rows) + "\n")
    (tmp_path / "vce.txt").write_text('"1.2"\n')
    with pytest.raises(tree_check.CheckError):
        tree_check.check(tmp_path)
