import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "ip" / "hoatwin.spice"
RECEIVER = ROOT / "ip" / "hoatwin_rx.spice"


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


core = load_script("core")
buffer = load_script("buffer")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a spice number: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def coil_parameters(path=TOP):
    coils = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3] == "coil":
            coils[fields[0]] = dict(field.split("=", 1) for field in fields[4:])
    return coils


@pytest.mark.parametrize("trace", sorted(core.traces()))
def test_top_level_carries_the_drawn_trace(trace):
    figure = core.trace_figures()[trace]
    parameters = coil_parameters()[figure["coil"]]
    assert number(parameters["ltrace"]) == pytest.approx(figure["l"], rel=0.01)
    assert number(parameters["rtrace"]) == pytest.approx(figure["r"], rel=0.01)


def test_a_coil_without_its_trace_is_caught(tmp_path):
    text = TOP.read_text()
    stripped = re.sub(r"(xle .*?) ltrace=\S+", r"\1", text)
    assert stripped != text
    changed = tmp_path / "hoatwin.spice"
    changed.write_text(stripped)
    assert "ltrace" not in coil_parameters(changed)["xle"]


def test_bar_inductance_known_value():
    # 100 um by 10 um by 3 um: 2e-10 * 0.1 * (ln(200/13) + 0.5 + 0.2235 * 0.13) = 65.25 pH
    assert core.bar_inductance(100, 10, 3) == pytest.approx(65.25e-12, rel=1e-3)
    assert core.bar_inductance(200, 10, 3) > 2 * core.bar_inductance(100, 10, 3)


def test_qref_stack_is_a_quarter_of_q1():
    q1, qref = core.Q1_EMITTER_STACK, core.QREF_EMITTER_STACK
    for level in ("vn", "vt1", "vt2"):
        assert q1[level][0] * q1[level][1] == 4 * qref[level][0] * qref[level][1]
    ratio = core.stack_resistance(qref, ("Via2", "Via3", "Via4")) / core.stack_resistance(q1, ("Via2", "Via3", "Via4"))
    assert ratio == pytest.approx(4.0)


def test_report_names_every_trace():
    report = core.via_report()
    for trace in core.traces():
        assert f"{trace} trace" in report


def trace_elements(path=RECEIVER):
    elements = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith(("ltrace_", "rtrace_")):
            elements[fields[0]] = number(fields[3])
    return elements


@pytest.mark.parametrize("trace", sorted(buffer.traces()))
def test_receiver_carries_the_buffer_trace(trace):
    figure = buffer.trace_figures()[trace]
    elements = trace_elements()
    assert elements[f"ltrace_{trace}"] == pytest.approx(figure["l"], rel=0.01)
    assert elements[f"rtrace_{trace}"] == pytest.approx(figure["r"], rel=0.01)
    assert f"{trace} trace" in buffer.trace_report()
