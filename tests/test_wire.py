"""Reading the figures of the doubled-wire runs."""

from dasher import wire

SIGNOFF = """deskew ss: range_ps=281.50, range_rise_ps=283.10, closure_ps=9.75, cpu_s=420
row deskew_range, met on the schematic: 281.50 ps (at least 80) at ss
Not a sign-off. Schematic of rx_bias, dq_rx; runs in build/wire/deskew-ss/spec
"""

DECK = """rise_now = 8.15937e-10
step_max_ps = 2.7526
step_min_ps = 0.9797
strobe code 3: 5.1e-10 ps rising
"""


def test_signoff_line_gives_every_figure():
    print("wire: signoff's figure line is read name by name")
    figures = wire.printed_figures(SIGNOFF)
    assert figures == {"range_ps": 281.5, "range_rise_ps": 283.1, "closure_ps": 9.75, "cpu_s": 420.0}


def test_deck_lines_give_their_figures():
    print("wire: a deck's 'name = value' lines are read, other lines are not")
    figures = wire.printed_figures(DECK)
    assert figures == {"rise_now": 8.15937e-10, "step_max_ps": 2.7526, "step_min_ps": 0.9797}


def test_rows_are_kept_and_garbled_values_are_skipped():
    print("wire: row verdicts are kept, a garbled value gives no figure")
    assert wire.row_lines(SIGNOFF) == ["row deskew_range, met on the schematic: 281.50 ps (at least 80) at ss"]
    assert wire.printed_figures("lane ss: errors=nan-ish, bits=128") == {"bits": 128.0}
    assert wire.printed_figures("") == {}


def test_a_run_without_figures_counts_as_failed(tmp_path, monkeypatch):
    print("wire: a step that prints nothing fails the target")
    monkeypatch.setattr(wire, "FOLDER", tmp_path)
    monkeypatch.setattr(wire, "STEPS", [("empty-tt", ["true"]), ("broken-tt", ["false"])])
    assert wire.main([]) == 1
    assert (tmp_path / "summary.txt").read_text().splitlines() == ["empty-tt: exit 0", "broken-tt: exit 1"]
