"""Deck writer and ngspice runner of the model scripts."""

import pytest

from benches import model as bench
from conftest import ROOT
from measure import ngspice
from measure.ngspice import NgspiceError

DECK = """* divider
r1 in out 1k
r2 out 0 1k
vin in 0 1
.control
{commands}
.endc
.end
"""


# Placeholders


def test_placeholders_are_filled():
    text = "pre_osdi $OSDI\n.include $CARD\nlet t = 2u + $&late\nalterparam code = $k\n"
    print("filling $OSDI and $CARD beside ngspice's own $&late and $k")
    assert ngspice.fill(text, {"OSDI": "/a.osdi", "CARD": "c.mod"}) == \
        "pre_osdi /a.osdi\n.include c.mod\nlet t = 2u + $&late\nalterparam code = $k\n"


def test_placeholder_without_value_fails():
    with pytest.raises(NgspiceError, match=r"\$CARD has no value"):
        ngspice.fill("pre_osdi $OSDI\n.include $CARD\n", {"OSDI": "/a.osdi"})


@pytest.mark.parametrize("template, names", [
    (ROOT / "benches" / "model" / "amplifier.sp", {"ROOT"}),
    (ROOT / "benches" / "model" / "model.sp", {"ROOT", "OSDI", "MODEL"}),
    (ROOT / "sweeps" / "model_hd3.sp", {"ROOT", "OSDI", "CARD", "MODEL", "VDD", "FREQUENCY", "VOUT_PEAK", "STEP",
                                        "STOP"}),
    (ROOT / "sweeps" / "model_cal.sp", {"ROOT", "OSDI", "CARD", "MODEL", "VDD"}),
])
def test_templates_hold_the_placeholders_that_the_scripts_fill(template, names):
    print(f"placeholders of {template.name}")
    assert set(ngspice.PLACEHOLDER.findall(template.read_text())) == names


# Deck writer


def test_head_goes_under_the_title(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text("* title $ROOT\n.include $ROOT/a.inc\n.end\n")
    print("writing a deck with two head lines")
    deck = ngspice.write_deck(tmp_path / "deck.sp", template, {"ROOT": "/r"}, [".include h.lib", ".temp 27"])
    assert deck == tmp_path / "deck.sp"
    assert deck.read_text() == "* title /r\n.include h.lib\n.temp 27\n.include /r/a.inc\n.end\n"


def test_deck_without_head_is_the_filled_template(tmp_path):
    template = ROOT / "sweeps" / "model_cal.sp"
    values = {"ROOT": "/r", "OSDI": "/r/m.osdi", "CARD": "card.mod", "MODEL": "rufvga_tt", "VDD": "1.8"}
    deck = ngspice.write_deck(tmp_path / "deck.sp", template, values)
    assert deck.read_text() == ngspice.fill(template.read_text(), values)


# Runner


def run(tmp_path, commands, timeout=60, spiceinit=None):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.format(commands=commands))
    if spiceinit is not None:
        (tmp_path / ".spiceinit").write_text(spiceinit)
    return ngspice.run_ngspice(deck, "deck.log", timeout)


def test_run_returns_and_writes_the_log(tmp_path):
    print("running a divider")
    log = run(tmp_path, "op\nlet half = v(out)\necho half = $&half")
    assert "half = 0.5" in log
    assert (tmp_path / "deck.log").read_text() == log


def test_start_up_file_of_the_folder_applies(tmp_path):
    print("running with the sign-off settings in the deck's folder")
    log = run(tmp_path, "op", spiceinit=ngspice.SPICEINIT)
    assert "No compatibility mode selected" not in log
    assert "No compatibility mode selected" in run(tmp_path, "op", spiceinit="")


@pytest.mark.parametrize("commands, reason", [
    ("op\nlet x = v(nokit)", "ngspice: "),
    ("op\necho mismatched XSPICE/co-simulator input counts", "mismatched"),
    ("op\necho Note: transient op started", "transient op"),
])
def test_error_line_voids_the_run(tmp_path, commands, reason):
    print(f"voiding a run on {reason!r}")
    with pytest.raises(NgspiceError, match=reason):
        run(tmp_path, commands)
    assert (tmp_path / "deck.log").is_file()


def test_exit_code_fails_the_run(tmp_path):
    with pytest.raises(NgspiceError, match="exited with"):
        run(tmp_path, "quit 3")


def test_hung_run_is_stopped(tmp_path):
    print("stopping a transient of ten billion steps after 2 s")
    with pytest.raises(NgspiceError, match="still running after 2 s, stopped"):
        run(tmp_path, "tran 1n 10", timeout=2)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not on PATH"):
        run(tmp_path, "op")


# Figures of the model bench


def test_bench_reads_the_echoed_figures(tmp_path):
    log = run(tmp_path, "op\nlet half = v(out)\necho dc_half = $&half\necho done = 1")
    assert bench.echoed(log, "deck") == {"dc_half": 0.5, "done": 1.0}


def test_bench_run_without_done_fails(tmp_path):
    log = run(tmp_path, "op\nlet half = v(out)\necho dc_half = $&half")
    with pytest.raises(bench.FitError, match="stopped before its end"):
        bench.echoed(log, "deck")
