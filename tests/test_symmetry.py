import pytest

from conftest import KIT
from mearung.benches import built_record, extracted_netlist
from mearung.benches.kick import BALANCE_LIMIT, balance, kick_job, read_kicks
from mearung.benches.offset import CENTRING_LSB, offset_job, read_offsets, worst_threshold_lsb
from mearung.ngspice import run
from mearung.spec import load_spec


@pytest.fixture(scope="module")
def design():
    record = built_record(KIT)
    return record, extracted_netlist(record["cell"])


def test_nominal_thresholds_are_centred(design, kit, tmp_path):
    """Rising and falling thresholds of the extracted cell without mismatch, each within 0.05 LSB of zero."""
    record, netlist = design
    job = run(offset_job(record, netlist, kit, "tt", tmp_path, count=1, mismatch=False))
    worst = worst_threshold_lsb(read_offsets(job, 1), load_spec().lsb_v(KIT))
    assert worst <= CENTRING_LSB, f"a nominal threshold lies {worst:.3f} LSB from zero"


def test_taps_are_kicked_alike(design, kit, tmp_path):
    record, netlist = design
    edge, ratio = balance(read_kicks(run(kick_job(record, netlist, kit, "tt", tmp_path))))
    assert ratio <= BALANCE_LIMIT, f"one tap takes {ratio:.2f} times the kick of the other at the {edge} edge"
