import json

from conftest import CASES
from mearung.report import main, render


def _record():
    return json.loads((CASES / "sizing_record.json").read_text())


def test_report_names_every_device_and_step():
    record = _record()
    text = render(record, "a test record")
    for name in record["devices"]:
        assert f"| {name} |" in text
    for step in record["steps"]:
        assert f"| {step['quantity']} |" in text
    assert "| total | 3.578 mW | 4.695 mW | 5 mW limit |" in text


def test_report_marks_a_failed_check():
    record = _record()
    record["checks"][0]["passed"] = False
    assert "| FAIL |" in render(record, "a test record")


def test_missing_and_garbled_records_fail(tmp_path, capsys):
    assert main([str(tmp_path / "absent.json"), str(tmp_path / "out.md")]) == 1
    assert "sizing record not found" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "comparator_sky130", "kit": ')
    assert main([str(garbled), str(tmp_path / "out.md")]) == 1
    assert "not valid JSON" in capsys.readouterr().err
    partial = tmp_path / "partial.json"
    record = _record()
    del record["power"]
    partial.write_text(json.dumps(record))
    assert main([str(partial), str(tmp_path / "out.md")]) == 1
    assert "garbled sizing record" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_open_checks_and_latch_outcomes_are_listed():
    record = _record()
    record["open"] = [{"corner": "ff_cold", "item": "total power", "value": 7.2e-3, "limit": 5e-3, "sense": "max",
                       "unit": "W", "passed": False}]
    record["alternatives"].append({"latch": [[8.0, 0.2], [4.0, 0.3]], "closed": False, "power_ff_cold_w": 7.2e-3})
    text = render(record, "a test record")
    assert "## Open checks" in text
    assert "| ff_cold | total power | 7.2 mW | at most 5 mW |" in text
    assert "| 8, 0.2 | 4, 0.3 | power left open, 7.2 mW at ff_cold |" in text
    assert "| 2, 0.15 | 1, 0.15 | dropped: tt: preamp gain" in text
    assert "| 4, 0.2 | 2, 0.3 | closes, 4.695 mW at ff_cold |" in text


def test_no_open_section_when_all_close():
    assert "## Open checks" not in render(_record(), "a test record")
