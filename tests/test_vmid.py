import pytest

from benches.blocks import vmid
from benches.blocks.context import BenchError

VDD = 1.2


class Context:
    """A bench context whose run returns a given log instead of simulating."""

    def __init__(self, log):
        self.vdd = VDD
        self.log = log
        self.decks = {}

    def includes(self, *parents):
        return "* kit and netlists"

    def run(self, name, deck):
        self.decks[name] = deck
        return self.log


def log(*lines):
    return "\n".join(["Circuit: * filter alone", *lines, "RUN DONE", ""])


def test_known_operating_point():
    source = vmid.measure(Context(log("VMID 6.271000e-01", "IDD -2.500000e-06")))
    assert source.volts * 1e3 == pytest.approx(627.1, abs=1e-6)
    assert source.supply * 1e9 == pytest.approx(2500.0, abs=1e-6)
    assert source.power * 1e9 == pytest.approx(3000.0, abs=1e-6)


def test_lines_in_either_order():
    source = vmid.parse(log("IDD -4.0e-06", "VMID 0.55"), VDD)
    assert source.volts * 1e3 == pytest.approx(550.0, abs=1e-6)
    assert source.supply * 1e9 == pytest.approx(4000.0, abs=1e-6)


def test_deck_holds_the_filter_as_in_lock():
    context = Context(log("VMID 0.6", "IDD -2e-6"))
    vmid.measure(context)
    deck = context.decks["vmid_op"]
    assert "xlf vdd 0 vctrl_cp vctrl lo lo vmid lf" in deck
    assert "Vctrl vctrl 0 0.6\n" in deck
    assert vmid.LOAD in deck
    assert "echo RUN DONE" in deck


@pytest.mark.parametrize("text", [
    log("IDD -2e-06"),
    log("VMID 0.6"),
    log("VMID 0.6", "VMID 0.61", "IDD -2e-06"),
    log("VMID abc", "IDD -2e-06"),
    log("VMID 0.6 V", "IDD -2e-06"),
    "",
])
def test_missing_or_garbled_lines_fail(text):
    with pytest.raises(BenchError):
        vmid.parse(text, VDD)


@pytest.mark.parametrize("lines", [
    ("VMID 1.25", "IDD -2e-06"),
    ("VMID -0.01", "IDD -2e-06"),
    ("VMID 0.6", "IDD 2e-06"),
    ("VMID 0.6", "IDD 0"),
])
def test_impossible_values_fail(lines):
    with pytest.raises(BenchError):
        vmid.parse(log(*lines), VDD)
