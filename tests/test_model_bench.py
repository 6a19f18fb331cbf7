# ----------------------------------------------------------------------------
# test_model_bench.py    Figures of a part whose search ends in ERROR
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "model_bench", pathlib.Path(__file__).resolve().parents[1] / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

CLEAN = {"range": 3, "code": 58, "error": 0}
LOW_END = {"range": 0, "code": 0, "error": 1}
FIGURES = {"trim_range": 0, "err_30c_1200mv_c": "0.2", "share_quantisation_c": "0.01",
           "share_trim_noise_c": "0.0", "share_copy_drift_c": "3.9", "copy_drift_c": "3.9",
           "resolution_c": "0.046", "error_c": "0.5"}


def test_clean_searches_keep_every_figure():
    assert model_bench.rejected(CLEAN, CLEAN) is None
    assert model_bench.kept(FIGURES, None) == FIGURES


@pytest.mark.parametrize("results", [(LOW_END, CLEAN), (CLEAN, LOW_END)])
def test_an_error_in_either_search_rejects_the_part(results):
    assert model_bench.rejected(*results) == "the search ended in ERROR at RANGE 0 CODE 0"


def test_a_rejected_part_prints_no_trimmed_error():
    kept = model_bench.kept(FIGURES, "the search ended in ERROR at RANGE 0 CODE 0")
    assert set(kept) == {"trim_range", "share_copy_drift_c", "copy_drift_c", "resolution_c"}
    assert kept["copy_drift_c"] == "3.9"


def test_a_result_without_its_error_bit_fails():
    with pytest.raises(KeyError):
        model_bench.rejected({"range": 7, "code": 255})
