import numpy as np
import pytest

import decim_bench
import decim_reset
from decim_bench import BenchError, compare, read_words
from model.decimator import decimate

def test_read_words_converts_two_complement():
    text = "word 1 00000101011000\nword 1 11111111111111\nword 1 10000000000000\nend pairs 30 words 3\n"
    assert read_words(text) == ([344, -1, -8192], 30)


def test_unknown_bits_give_no_word():
    text = "word 1 0000010101x000\nword x 00000000000000\nend pairs 20 words 2\n"
    assert read_words(text) == ([None, None], 20)


@pytest.mark.parametrize(
    "text",
    [
        "word 1 00000101011000\n",
        "word 1 0000010101100\nend pairs 10 words 1\n",
        "word 1 00000101011002\nend pairs 10 words 1\n",
        "word 00000101011000\nend pairs 10 words 1\n",
        "end pairs ten words 1\n",
        "",
    ],
)
def test_garbled_or_unfinished_output_is_refused(text):
    with pytest.raises((BenchError, ValueError)):
        read_words(text)


def test_compare_counts_wrong_unknown_missing_and_extra_words():
    assert compare([1, 2, 3], [1, 2, 3]) == (3, 0)
    assert compare([1, None, 4], [1, 2, 3]) == (3, 2)
    assert compare([1, 2], [1, 2, 3]) == (3, 1)
    assert compare([1, 2, 3, 4], [1, 2, 3]) == (3, 1)
    assert compare([], [1, 2, 3]) == (3, 3)
    with pytest.raises(BenchError):
        compare([1], [])


def test_streams_are_fixed_and_follow_the_input():
    bits_a, bits_b = decim_bench.streams("dc", clocks=400)
    again_a, again_b = decim_bench.streams("dc", clocks=400)
    assert np.array_equal(bits_a, again_a) and np.array_equal(bits_b, again_b)
    # a 0.4 FS input reads 0.4 of the gain
    assert decimate(bits_a, bits_b)[2:].mean() == pytest.approx(3200, abs=20)


def rtl_variant(tmp_path, old, new):
    text = decim_bench.RTL.read_text()
    assert old in text
    variant = tmp_path / "decimator.sv"
    variant.write_text(text.replace(old, new))
    return variant


def bench_failures(folder, rtl):
    binary = decim_bench.compile_bench(folder, rtl)
    return {case.name: decim_bench.run_case(binary, folder, case)[1] for case in decim_bench.CASES}


def test_bench_passes_the_rtl(tmp_path):
    assert bench_failures(tmp_path, decim_bench.RTL) == {"dc": 0, "sine": 0, "late_clock": 0}


def test_late_clock_case_catches_da_taken_on_the_rising_edge(tmp_path):
    rtl = rtl_variant(tmp_path, "assign first  = da_fall ?", "assign first  = da ?")
    failures = bench_failures(tmp_path, rtl)
    assert failures["dc"] == failures["sine"] == 0
    assert failures["late_clock"] > 100


def test_reset_test_passes_the_rtl(tmp_path):
    assert decim_reset.run(tmp_path)[1] == 0


def test_reset_test_fails_on_an_unreset_register(tmp_path):
    rtl = rtl_variant(tmp_path, "      word   <= '0;\n", "")
    assert decim_reset.run(tmp_path, rtl)[1] > 0


def test_reset_test_needs_its_figure():
    with pytest.raises(decim_reset.BenchError):
        decim_reset.unknown_outputs("reset test: 401 samples\n")
