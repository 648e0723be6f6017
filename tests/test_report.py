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


# POWER SPLIT AND BIAS

def _at_every_corner(record):
    """The case's ff_cold power copied to every check corner, preamp and latch scaled so that no two columns agree."""
    entry = record["power"]["ff_cold"]
    record["power"] = {}
    for index, corner in enumerate(("tt", "ss_hot", "ff_cold", "ss_cold", "tt_min")):
        scale = 1 + index / 10
        split = {part: value * (scale if part in ("preamp", "latch") else 1)
                 for part, value in entry["split_w"].items()}
        record["power"][corner] = dict(entry, split_w=split, total_w=sum(split.values()),
                                       comparators_w=split["preamp"] + split["latch"],
                                       tail_current_a=2.0e-5 * scale)
    return record


def test_power_split_is_a_table_of_every_corner():
    text = render(_at_every_corner(_record()), "a test record")
    assert "| Part | tt | ss_hot | ff_cold | ss_cold | tt_min | allocation |" in text
    # The case's ff_cold preamp 3.2765 mW and latch 0.51827 mW, together 3.7948 mW, scaled by 1.0 to 1.4, and
    # 0.9 mW of allocations: 3.7948 + 0.9 = 4.695, 4.1742 + 0.9 = 5.074, 4.5537 + 0.9 = 5.454,
    # 4.9332 + 0.9 = 5.833 and 5.3127 + 0.9 = 6.213 mW
    assert "| preamp | 3.276 mW | 3.604 mW | 3.932 mW | 4.259 mW | 4.587 mW | 3.5 mW |" in text
    assert "| ladder | 0.5 mW | 0.5 mW | 0.5 mW | 0.5 mW | 0.5 mW | 0.5 mW |" in text
    assert "| comparators | 3.795 mW | 4.174 mW | 4.554 mW | 4.933 mW | 5.313 mW | 4.1 mW |" in text
    assert "| total | 4.695 mW | 5.074 mW | 5.454 mW | 5.833 mW | 6.213 mW | 5 mW limit |" in text
    assert "| first-stage tail | 20 uA | 22 uA | 24 uA | 26 uA | 28 uA | |" in text


def test_bias_section_lists_the_prediction_at_every_point():
    text = render(_record(), "a test record")
    assert "| Corner | predicted | -3 sigma | +3 sigma | bank at +3 sigma |" in text
    assert "| ss_hot | 21.96 uA | 20.18 uA | 23.73 uA | 22.81 uA |" in text
    assert "| ff_hot | 28.76 uA | 26.43 uA | 31.08 uA | 29.88 uA |" in text
    assert "A relative tail sigma of 2.693%" in text


def test_record_without_the_tail_prediction_is_refused_naming_the_key(tmp_path, capsys):
    record = _record()
    del record["bias"]["tail_prediction"]["corners"]["ss_cold"]["high_a"]
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    assert main([str(path), str(tmp_path / "out.md")]) == 1
    assert "missing key 'bias.tail_prediction.corners.ss_cold.high_a'" in capsys.readouterr().err
    del record["bias"]["tail_prediction"]
    path.write_text(json.dumps(record))
    assert main([str(path), str(tmp_path / "out.md")]) == 1
    assert "missing key 'bias.tail_prediction'" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_one_stage_record_has_no_second_tail():
    record = _record()
    record["stages"] = 1
    del record["bias"]["second_tail_current_a"]
    text = render(record, "a test record")
    assert "The comparator has one gain stage ahead of" in text
    assert "second stage" not in text.split("## Bias")[1].split("## Checks")[0]


# BIAS GENERATOR

def test_generator_section_from_its_own_record(tmp_path):
    out = tmp_path / "out.md"
    assert main([str(CASES / "sizing_record.json"), str(out), "--bias", str(CASES / "bias_sizing_record.json")]) == 0
    text = out.read_text()
    assert "## Bias generator bias_sky130" in text
    for name in json.loads((CASES / "bias_sizing_record.json").read_text())["devices"]:
        assert f"| {name} |" in text.split("## Bias generator")[1]
    assert "| tt | 1.8 V | 20.07 uA | 19.64 uA | 1.585 uA | 23.24 uA | 23.38 /V | 0.1738 | moderate |" in text
    for corner in ("ss_hot", "ff_cold", "ss_cold", "ff_hot", "tt_min"):
        assert f"\n| {corner} | " in text.split("| Point |")[1], corner
    assert "| one tail | 2.693% |" in text
    assert "30 checks of the generator's saturation margins and start-up, 0 of them failed." in text


def test_report_without_the_generator_record_has_no_generator_section(tmp_path):
    out = tmp_path / "out.md"
    assert main([str(CASES / "sizing_record.json"), str(out)]) == 0
    assert "## Bias generator" not in out.read_text()


def test_generator_record_of_another_comparator_or_state_is_refused(tmp_path, capsys):
    generator = json.loads((CASES / "bias_sizing_record.json").read_text())
    path = tmp_path / "bias.json"
    generator["bias"]["comparator"] = "single_stage_sky130"
    path.write_text(json.dumps(generator))
    assert main([str(CASES / "sizing_record.json"), str(tmp_path / "out.md"), "--bias", str(path)]) == 1
    assert "bias_sky130 was sized for single_stage_sky130, not for comparator_sky130" in capsys.readouterr().err

    # One point off by 0.02 %, past the five-digit rounding of both records
    generator["bias"]["comparator"] = "comparator_sky130"
    generator["predictions"]["corners"]["ss_cold"]["tail_current_a"] *= 1.0002
    path.write_text(json.dumps(generator))
    assert main([str(CASES / "sizing_record.json"), str(tmp_path / "out.md"), "--bias", str(path)]) == 1
    assert "at ss_cold, the comparator record 13.66 uA" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_missing_or_garbled_generator_record_fails(tmp_path, capsys):
    assert main([str(CASES / "sizing_record.json"), str(tmp_path / "out.md"), "--bias",
                 str(tmp_path / "absent.json")]) == 1
    assert "absent.json: bias generator record not found" in capsys.readouterr().err
    generator = json.loads((CASES / "bias_sizing_record.json").read_text())
    del generator["predictions"]["sigma"]
    path = tmp_path / "bias.json"
    path.write_text(json.dumps(generator))
    assert main([str(CASES / "sizing_record.json"), str(tmp_path / "out.md"), "--bias", str(path)]) == 1
    assert "bias.json: garbled bias generator record (KeyError('sigma'))" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_dropped_option_names_the_specification_from_the_project_root():
    from mearung import ROOT

    record = json.loads((CASES / "sizing_record.json").read_text())
    record["alternatives"][0]["reason"] = f"{ROOT}/specs/flash5.toml: the latch alone takes the offset"
    text = render(record, "case.json")
    assert "dropped: specs/flash5.toml: the latch alone takes the offset" in text
    assert str(ROOT) not in text
