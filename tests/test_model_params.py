"""Parameter file of the loop model: the example loads, and a missing or garbled file fails clearly."""
import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from nbc_model import ParameterError, load_parameters  # noqa: E402
from nbc_model.__main__ import main  # noqa: E402
from nbc_model.example import parameters  # noqa: E402
from nbc_model.params import parse_parameters  # noqa: E402

EXAMPLE = Path(__file__).resolve().parent / "cases" / "model_example.json"


def test_example_file_is_the_generator_output():
    assert json.loads(EXAMPLE.read_text()) == json.loads(json.dumps(parameters()))


def test_example_loads():
    params = load_parameters(EXAMPLE)
    assert params.corner == "tt"
    assert len(params.edges_hz) == 32
    assert params.tdc_taps == 48
    assert params.noise.reference_dbc_hz == -150.0


def test_missing_file(tmp_path):
    with pytest.raises(ParameterError, match="no parameter file"):
        load_parameters(tmp_path / "absent.json")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "temp_c": 27,')
    with pytest.raises(ParameterError, match="not valid JSON"):
        load_parameters(path)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t["tdc"].pop("step_s"), "missing tdc.step_s"),
    (lambda t: t["dco"]["edges_hz"].pop(), "must list 32 bands"),
    (lambda t: t["dco"]["edges_hz"].__setitem__(3, [3e9, 2e9]), "faster than fine 0"),
    (lambda t: t["dco"]["detail"][0]["hz"][1].reverse(), "rise with the code"),
    (lambda t: t["dco"].__setitem__("detail", []), "at least one band"),
    (lambda t: t["tdc"].__setitem__("step_s", "33p"), "must be a number"),
    (lambda t: t["tdc"].__setitem__("span_s", 1e-9), "disagrees with taps"),
    (lambda t: t.__setitem__("ref_hz", -1e8), "must be positive"),
    (lambda t: t["noise"].pop("reference_floor_dbc_hz"), "missing noise.reference_floor_dbc_hz"),
    (lambda t: t.pop("divider"), "missing divider.delay_s"),
])
def test_bad_field(edit, message):
    tree = copy.deepcopy(parameters())
    edit(tree)
    with pytest.raises(ParameterError, match=message):
        parse_parameters(tree)


def test_noise_is_optional():
    tree = parameters()
    del tree["noise"]
    assert parse_parameters(tree).noise is None


def test_command_line_rejects_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.json"
    path.write_text("not json")
    assert main([str(path), "--workdir", str(tmp_path / "work")]) == 2
    assert "not valid JSON" in capsys.readouterr().err


def test_command_line_rejects_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.json"), "--workdir", str(tmp_path / "work")]) == 2
    assert "no parameter file" in capsys.readouterr().err


def test_command_line_rejects_an_unknown_case(tmp_path, capsys):
    example = Path(__file__).resolve().parent / "cases" / "model_example.json"
    assert main([str(example), "--workdir", str(tmp_path / "work"), "--cases", "lock,ramps"]) == 2
    assert "unknown cases ramps" in capsys.readouterr().err
