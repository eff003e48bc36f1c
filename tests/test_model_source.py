# ----------------------------------------------------------------------------
# test_model_source.py  The Verilog-A model stays continuous in time
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
MODEL = REPO / "model" / "mixer.va"

# OpenVAF compiles these but gets them wrong
EVENTS = ("cross", "above", "timer", "transition", "slew", "idtmod", "absdelay", "last_crossing")


def code_of(text):
    """Verilog-A source less its comments."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def events_in(text):
    code = code_of(text)
    found = [name for name in EVENTS if re.search(rf"\b{name}\s*\(", code)]
    if re.search(r"@\s*\(", code):
        found.append("@")
    return found


def test_model_has_no_event():
    assert events_in(MODEL.read_text()) == []


def test_model_has_its_module():
    assert re.search(r"^\s*module\s+mixer_model\s*\(", code_of(MODEL.read_text()), re.M)


@pytest.mark.parametrize("line", [
    "V(a) <+ transition(x, 0, 1p);",
    "@(cross(V(a) - 0.5, +1)) n = n + 1;",
    "y = absdelay (V(a), 1n);",
    "@ (timer(0, 1n)) z = 1;",
])
def test_event_is_found(line):
    assert events_in(f"analog begin\n{line}\nend\n")


def test_event_in_comment_is_not_found():
    assert events_in("// a transition(x) here is a comment\n/* cross( */ x = 1;\n") == []
