import pytest

from conftest import KIT
from mearung import MearungError
from mearung.benches import built_record
from mearung.devicecheck import _simulated, check_devices, check_sized, preamp_points
from mearung.ngspice import Run
from mearung.sizing import Record, Tables

PREAMP = {"pin_p", "sin_p", "ptail_p", "stail"}


@pytest.fixture(scope="module")
def design(kit, char_folder):
    return {"record": built_record(KIT), "kit": kit, "tables": Tables(KIT, char_folder)}


# BUILT RECORD AGAINST NGSPICE
# ID and gm/ID errors of one run of the built record, table over ngspice less one. The smallest is 3.0e-5, so a
# tolerance of 1e-5 fails any of them doubled, halved or with its sign swapped.
RECORDED_ERRORS = {
    "tt": {"pin_p": (0.0006112, 0.0000297), "sin_p": (0.0005121, 0.0001510),
           "ptail_p": (0.0004646, 0.0002744), "stail": (0.0003959, 0.0005343)},
    "ss_hot": {"pin_p": (-0.0032535, 0.0010654), "sin_p": (0.0004404, 0.0001229),
               "ptail_p": (0.0003510, 0.0002034), "stail": (-0.0015550, 0.0006916)},
}
ERROR_TOLERANCE = 1e-5


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_preamp_errors_match_the_recorded_run(design, tmp_path, corner):
    record = design["record"]
    figures = check_devices(record, design["kit"], design["tables"], corner, preamp_points(record, corner), tmp_path)
    assert set(figures) == PREAMP
    for name, (id_error, gm_id_error) in RECORDED_ERRORS[corner].items():
        assert figures[name]["id_error"] == pytest.approx(id_error, abs=ERROR_TOLERANCE), name
        assert figures[name]["gm_id_error"] == pytest.approx(gm_id_error, abs=ERROR_TOLERANCE), name


def test_points_follow_the_tail_prediction(design):
    record = design["record"]
    bias = record["bias"]
    corners = bias["tail_prediction"]["corners"]
    tt, hot = preamp_points(record, "tt"), preamp_points(record, "ss_hot")
    assert tt["pin_p"] == (corners["tt"]["current_a"] / 2, 0.45)
    assert tt["stail"][0] == pytest.approx(bias["second_tail_current_a"] * corners["tt"]["current_a"]
                                           / bias["tail_current_a"], rel=1e-12, abs=0)
    assert hot["ptail_p"] == (corners["ss_hot"]["low_a"], 0.3)
    assert corners["ss_hot"]["low_a"] != corners["ss_hot"]["current_a"]


def test_sized_record_carries_the_checks(design, tmp_path):
    built = design["record"]
    record = Record(kit=KIT, cell=built["cell"], devices=built["devices"], bias=built["bias"])
    check_sized(record, design["kit"], design["tables"], tmp_path, corners=("tt",))
    assert {check["item"] for check in record.checks} == {f"{name} gm/ID and ID against ngspice" for name in PREAMP}
    assert all(check["passed"] and check["unit"] == "%" and check["limit"] == 5.0 for check in record.checks)
    for check in record.checks:
        worst = max(abs(error) for error in RECORDED_ERRORS["tt"][check["item"].split()[0]])
        assert check["value"] == pytest.approx(100 * worst, abs=100 * ERROR_TOLERANCE), check["item"]


# TOLERANCE

class _Placed:
    """Tables that put one device at a fixed VGS and claim a chosen gm/ID for it."""

    def __init__(self, tables, vgs, gm_id):
        self.tables, self.vgs, self.gm_id = tables, vgs, gm_id

    def table(self, kind, corner):
        return self.tables.table(kind, corner)

    def operating_point(self, kind, corner, current, w, nf, l, vds):
        return {"vgs": self.vgs, "gm_id": self.gm_id}


@pytest.fixture(scope="module")
def simulated(design, tmp_path_factory):
    """ngspice's current and gm/ID of the input device where the table puts it at tt."""
    record = design["record"]
    points = {"pin_p": preamp_points(record, "tt")["pin_p"]}
    row = check_devices(record, design["kit"], design["tables"], "tt", points,
                        tmp_path_factory.mktemp("simulated"))["pin_p"]
    return row


@pytest.mark.parametrize("current_ratio, gm_id_ratio, passes", [
    (1.049, 1.0, True), (0.951, 1.0, True), (1.0, 1.049, True), (1.0, 0.951, True),
    (1.051, 1.0, False), (0.949, 1.0, False), (1.0, 1.051, False), (1.0, 0.949, False),
    (1.051, 0.97, False), (0.97, 1.051, False),
])
def test_check_just_either_side_of_tolerance(design, simulated, tmp_path, current_ratio, gm_id_ratio, passes):
    tables = _Placed(design["tables"], simulated["vgs"], simulated["gm_id_ngspice"] * gm_id_ratio)
    points = {"pin_p": (simulated["id_ngspice"] * current_ratio, 0.45)}
    if passes:
        row = check_devices(design["record"], design["kit"], tables, "tt", points, tmp_path)["pin_p"]
        assert row["worst_error"] == pytest.approx(max(abs(current_ratio - 1), abs(gm_id_ratio - 1)), abs=1e-6)
    else:
        with pytest.raises(MearungError, match=r"sky130_nmos_tt\.npz: pin_p at tt, W = .* beyond 5%"):
            check_devices(design["record"], design["kit"], tables, "tt", points, tmp_path)


# MISSING OR GARBLED INPUT

def test_missing_device_is_named(design, tmp_path):
    with pytest.raises(MearungError, match="missing device 'pin_x'"):
        check_devices(design["record"], design["kit"], design["tables"], "tt", {"pin_x": (1e-5, 0.45)}, tmp_path)


def test_resistor_is_not_a_transistor(design, tmp_path):
    with pytest.raises(MearungError, match="'pload_p' is a sky130_fd_pr__res_high_po_0p35, not a sky130 transistor"):
        check_devices(design["record"], design["kit"], design["tables"], "tt", {"pload_p": (1e-5, 0.45)}, tmp_path)


def test_no_devices_is_not_a_pass(design, tmp_path):
    with pytest.raises(MearungError, match="no devices to check"):
        check_devices(design["record"], design["kit"], design["tables"], "tt", {}, tmp_path)


def test_current_outside_the_table_names_device_and_table(design, tmp_path):
    with pytest.raises(MearungError, match=r"pin_p at ss_hot: sky130_nmos_ss_hot\.npz"):
        check_devices(design["record"], design["kit"], design["tables"], "ss_hot", {"pin_p": (1.0, 0.45)}, tmp_path)


@pytest.mark.parametrize("figures, quantity", [({}, "id"), ({"id": 1e-5}, "gm"), ({"id": 0.0, "gm": 1e-4}, "id"),
                                               ({"id": float("nan"), "gm": 1e-4}, "id")])
def test_missing_or_garbled_simulation_fails(tmp_path, figures, quantity):
    job = Run(name="pin_p_tt", deck="", folder=tmp_path, figures=figures)
    with pytest.raises(MearungError, match=f"ngspice gave no {quantity} above zero for pin_p"):
        _simulated(job, "pin_p", quantity)


def _predicted(**ends):
    return {"corners": {"tt": {"current_a": 1.9e-5}, "ss_hot": {"low_a": 1.7e-5, **ends}}}


@pytest.mark.parametrize("bias", [{}, {"tail_current_a": 2e-5, "tail_prediction": _predicted()},
                                  {"tail_current_a": "twenty", "second_tail_current_a": 6e-6,
                                   "tail_prediction": _predicted()}])
def test_garbled_bias_fails(bias):
    with pytest.raises(MearungError, match="missing or garbled bias currents"):
        preamp_points({"cell": "comparator_sky130", "stages": 2, "bias": bias}, "ss_hot")


@pytest.mark.parametrize("prediction, key", [
    (None, "bias.tail_prediction"),
    ({"corners": {"tt": {"current_a": 1.9e-5}}}, "bias.tail_prediction.corners.ss_hot"),
    ({"corners": {"ss_hot": {"current_a": 1.9e-5, "high_a": 2.1e-5}}}, "bias.tail_prediction.corners.ss_hot.low_a"),
])
def test_record_without_the_tail_prediction_is_refused_naming_the_key(prediction, key):
    bias = {"tail_current_a": 2e-5, "second_tail_current_a": 6e-6}
    if prediction is not None:
        bias["tail_prediction"] = prediction
    with pytest.raises(MearungError, match=f"sizing record of comparator_sky130: missing key '{key}'$"):
        preamp_points({"cell": "comparator_sky130", "stages": 2, "bias": bias}, "ss_hot")


@pytest.mark.parametrize("value", [0.0, -1.7e-5, "1.7e-5", float("nan"), True])
def test_garbled_predicted_current_is_refused(value):
    bias = {"tail_current_a": 2e-5, "tail_prediction": {"corners": {"ss_hot": {"low_a": value}}}}
    with pytest.raises(MearungError, match="garbled key 'bias.tail_prediction.corners.ss_hot.low_a'"):
        preamp_points({"cell": "single_stage_sky130", "stages": 1, "bias": bias}, "ss_hot")


def test_one_stage_record_checks_its_first_pair_and_tail_only():
    # The low end away from tt, the predicted current at tt
    bias = {"tail_current_a": 2e-5, "tail_prediction": _predicted(current_a=1.85e-5)}
    record = {"cell": "single_stage_sky130", "stages": 1, "bias": bias}
    assert preamp_points(record, "ss_hot") == {"pin_p": (1.7e-5 / 2, 0.45), "ptail_p": (1.7e-5, 0.3)}
    assert preamp_points(record, "tt") == {"pin_p": (1.9e-5 / 2, 0.45), "ptail_p": (1.9e-5, 0.3)}


def test_second_tail_takes_the_first_tail_share_of_its_design_current():
    # 1.7 over 2.0 uA of the first tail, so 0.85 of the second tail's 6 uA
    bias = {"tail_current_a": 2e-5, "second_tail_current_a": 6e-6, "tail_prediction": _predicted()}
    points = preamp_points({"cell": "comparator_sky130", "stages": 2, "bias": bias}, "ss_hot")
    assert points["stail"][0] == pytest.approx(5.1e-6, rel=1e-12, abs=0)
    assert points["sin_p"][0] == pytest.approx(2.55e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("stages", [None, 3, "2", True])
def test_missing_or_garbled_stage_count_fails(stages):
    record = {"cell": "comparator_sky130", "bias": {"tail_current_a": 2e-5, "second_tail_current_a": 6e-6,
                                                    "tail_prediction": _predicted()}}
    if stages is not None:
        record["stages"] = stages
    with pytest.raises(MearungError, match="missing or garbled key 'stages'"):
        preamp_points(record, "tt")
