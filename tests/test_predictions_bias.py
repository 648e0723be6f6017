import json

import pytest

from conftest import KIT
from mearung import ROOT
from mearung.benches import bias as bench
from mearung.benches import extracted_netlist
from mearung.kits import load_kit
from mearung.predict import agreement

CURRENT_TOLERANCE = 0.15
GAIN_RATIO_POINTS = 0.05           # gm R at ss_hot over ff_cold, predicted against simulated
SIGMA_TOLERANCE = 0.40             # 30 samples leave about 13% of statistical error on a sigma
TAIL_NODE_V = 0.025                # half the saturation margin the sizing keeps


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    bias_record = json.loads((ROOT / "build" / KIT / f"bias_{KIT}.sizing.json").read_text())
    comparator = json.loads((ROOT / "build" / "single" / f"single_stage_{KIT}.sizing.json").read_text())
    figures = bench.measure(bias_record, comparator, extracted_netlist(bias_record["cell"]), load_kit(KIT),
                            tmp_path_factory.mktemp("bias"))
    return bias_record["predictions"], figures


# PREDICTIONS AGAINST THE EXTRACTED BIAS GENERATOR
@pytest.mark.parametrize("corner", bench.POINTS)
def test_output_current_prediction(measured, corner):
    predicted, simulated = measured[0]["corners"][corner], measured[1][corner]
    assert agreement(predicted["output_current_a"], simulated["iout"], CURRENT_TOLERANCE)
    assert agreement(predicted["tail_current_a"], simulated["tail"], CURRENT_TOLERANCE)
    assert agreement(predicted["supply_current_a"], simulated["supply"], CURRENT_TOLERANCE)


def test_gain_ratio_between_the_extremes(measured):
    predicted, simulated = measured[0]["corners"], measured[1]
    ratio = predicted["ss_hot"]["first_stage_gm_r"] / predicted["ff_cold"]["first_stage_gm_r"]
    assert abs(ratio - simulated["ss_hot"]["gmr"] / simulated["ff_cold"]["gmr"]) <= GAIN_RATIO_POINTS


def test_mismatch_sigma_prediction(measured):
    predicted, simulated = measured[0]["sigma"], measured[1]["mismatch"]
    assert agreement(predicted["reference"], simulated["iout_sigma"], SIGMA_TOLERANCE)
    assert agreement(predicted["tail"], simulated["tail_sigma"], SIGMA_TOLERANCE)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the gm/ID tables hold no VSB, so the first stage's input pair is read "
                          "without the body effect and its tail node is predicted at 0.64 V at tt, where the "
                          "extracted bias generator's bench gives 0.53 V")
@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_first_stage_tail_node_prediction(measured, corner):
    predicted, simulated = measured[0]["corners"][corner], measured[1][corner]
    assert abs(predicted["tail_drain_v"] - simulated["tail_drain"]) <= TAIL_NODE_V
