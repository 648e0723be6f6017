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
