import pytest

from conftest import KIT
from mearung import MearungError
from mearung.benches import VBN_TAILS, built_netlist, built_record
from mearung.benches.operating import DEVICES, NODES, measure_operating, operating_job, read_operating, threshold_case
from mearung.kits import load_kit
from mearung.ngspice import NgspiceError, Run
from mearung.predict import mirrored_current, reference_vgs, stage_gains, tail_prediction
from mearung.resistor import ResistorTable
from mearung.sizing import Tables
from mearung.spec import load_spec

COMPARATORS = (1, 16, 31)
SCALE = 1.07                  # a reference scale near the tails' high end at tt, for the decks that are refused
MARGIN_V = 0.05               # least VDS above VDSAT of a saturated preamp device


@pytest.fixture(scope="module")
def design(char_folder):
    record = built_record(KIT)
    return {"record": record, "netlist": built_netlist(record, KIT), "kit": load_kit(KIT),
            "tables": Tables(KIT, char_folder), "resistor": ResistorTable.load(KIT, char_folder)}


# BUILT NETLIST AT THE HIGH END OF THE TAIL

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold", "ss_cold", "tt_min"])
def test_built_comparator_at_the_high_end_of_the_tail(design, tmp_path, corner):
    record, kit = design["record"], design["kit"]
    scale = record["bias"]["tail_prediction"]["reference_scales"][corner]["high_a"]
    point = measure_operating(record, design["netlist"], kit, corner, tmp_path, COMPARATORS, scale)

    # Two first-stage tails at the high end the bias generator predicts and one second-stage tail at the same
    # share of its design current, a comparator; the bias reference is taken off
    high, bias = tail_prediction(record, corner, "high_a"), record["bias"]
    tails = 2 * high + bias["second_tail_current_a"] * high / bias["tail_current_a"]
    assert point["supply"] == pytest.approx(len(COMPARATORS) * tails, rel=0.10)

    predicted = stage_gains(record, design["tables"], design["resistor"], corner, kit.corner(corner).vdd, scale)
    for k, comparator in point["comparators"].items():
        assert comparator["out1"] == pytest.approx(predicted["out1"], abs=0.03), k
        assert comparator["out2"] == pytest.approx(predicted["out2"], abs=0.03), k
        for device, margin in comparator["margins"].items():
            assert margin >= MARGIN_V, f"comparator {k}, {device}: {margin:.3f} V"


# TAPS

def test_taps_of_the_end_comparators():
    spec = load_spec()
    lowest, middle, highest = (threshold_case(k, spec, KIT) for k in (1, 16, 31))
    assert (lowest.top, lowest.bot) == pytest.approx((0.234375, -0.234375))
    assert (middle.top, middle.bot) == pytest.approx((0.0, 0.0))
    assert (highest.top, highest.bot) == pytest.approx((-0.234375, 0.234375))
    for k in (0, 32):
        with pytest.raises(MearungError, match=f"comparator {k} is outside 1 to 31"):
            threshold_case(k, spec, KIT)


# READING

def _figures(margin_of_pin):
    figures = {"supply": 1e-4}
    for node in NODES:
        figures[f"{node}_1"] = {"o1p": 1.4, "o1n": 1.4, "o2p": 1.3, "o2n": 1.3}.get(node, 0.5)
    for device in DEVICES:
        figures[f"vdsat_{device}_1"] = 0.1
    figures["vdsat_pin_p_1"] = 1.4 - 0.5 - margin_of_pin
    return figures


@pytest.mark.parametrize("margin", [0.049, 0.051])
def test_margin_is_vds_less_vdsat(tmp_path, margin):
    job = Run("operating", "", tmp_path, figures=_figures(margin))
    read = read_operating(job, (7,))
    assert read["comparators"][7]["margins"]["pin_p"] == pytest.approx(margin)
    assert read["comparators"][7]["margins"]["ptail_p"] == pytest.approx(0.5 - 0.1)
    assert read["comparators"][7]["out1"] == pytest.approx(1.4)


@pytest.mark.parametrize("key", ["supply", "o2n_1", "vdsat_stail_1"])
def test_missing_figure_fails(tmp_path, key):
    figures = _figures(0.1)
    del figures[key]
    with pytest.raises(NgspiceError, match=f"no '{key}' in the output"):
        read_operating(Run("operating", "", tmp_path, figures=figures), (7,))


def test_mixed_preamp_models_are_refused(design, tmp_path):
    record = dict(design["record"], devices=dict(design["record"]["devices"]))
    record["devices"]["stail"] = dict(record["devices"]["stail"], model="sky130_fd_pr__pfet_01v8")
    with pytest.raises(MearungError, match="more than one model"):
        operating_job(record, design["netlist"], design["kit"], "tt", tmp_path, COMPARATORS, SCALE)


@pytest.mark.parametrize("bias, message", [
    ({"common_mode_v": 1.27}, "missing key 'bias.tail_current_a'"),
    ({"common_mode_v": 1.27, "tail_current_a": 0.0}, "'bias.tail_current_a' is zero, but 'devices.ptail_p'"),
    ({"common_mode_v": 1.27, "tail_current_a": "25 uA"}, "garbled key 'bias.tail_current_a'"),
    (None, "missing or garbled key 'bias'"),
])
def test_record_without_a_usable_tail_current_is_refused(design, tmp_path, bias, message):
    record = dict(design["record"], bias=bias)
    with pytest.raises(MearungError, match=message):
        operating_job(record, design["netlist"], design["kit"], "tt", tmp_path, COMPARATORS, SCALE)


def test_record_without_tails_on_vbn_has_no_preamp_to_read(design, tmp_path):
    devices = {name: device for name, device in design["record"]["devices"].items() if name not in VBN_TAILS}
    record = dict(design["record"], devices=devices, bias={"common_mode_v": 1.27, "tail_current_a": 0.0})
    with pytest.raises(MearungError, match="holds no tail current"):
        operating_job(record, design["netlist"], design["kit"], "tt", tmp_path, COMPARATORS, SCALE)


def test_garbled_run_fails(design, tmp_path):
    job = operating_job(design["record"], design["netlist"], design["kit"], "tt", tmp_path, COMPARATORS, SCALE)
    job.deck = job.deck.replace("let supply = ", "let supply = nonsense_vector + ")
    with pytest.raises(NgspiceError):
        from mearung.ngspice import run
        read_operating(run(job), COMPARATORS)


# BIAS MIRROR

def test_mirror_copies_the_reference_and_follows_its_drain(design):
    record, tables = design["record"], design["tables"]
    current = record["bias"]["tail_current_a"]
    vbn = reference_vgs(tables, record, current, "tt")
    copy = {"w": record["bias"]["reference_width_um"], "nf": 1, "l": record["devices"]["ptail_p"]["l"]}
    assert mirrored_current(tables, copy, vbn, vbn, "tt") == pytest.approx(current, rel=0.01)
    double = dict(copy, w=2 * copy["w"], nf=2)
    assert mirrored_current(tables, double, vbn, vbn, "tt") == pytest.approx(2 * current, rel=0.01)
    # A lower drain gives less current, a higher one more
    assert mirrored_current(tables, copy, vbn, vbn - 0.3, "tt") < current
    assert mirrored_current(tables, copy, vbn, vbn + 0.3, "tt") > current
