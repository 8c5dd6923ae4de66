"""datasheet/rx_compare.py: the receiver's rows, schematic cells beside drawn cells."""

import pytest

from datasheet import rx_compare

CASES = "tests/cases/"


def test_each_row_and_corner_gets_both_figures():
    text = rx_compare.table(rx_compare.read(CASES + "rx_values_schematic.csv"),
                            rx_compare.read(CASES + "rx_values_drawn.csv"))
    assert "| Image rejection, clock at 50% | tt | 75.8 dB | 44.1 dB |" in text
    # the corners come in the specification's order, tt first
    assert text.index("| Wake-up of the IF envelope | tt |") < text.index("| Wake-up of the IF envelope | ss_cold |")
    assert text.index("| Slowest LO edge | ss_hot | 68.2 ps | 70.5 ps |") < text.index("| Slowest LO edge | ss_cold |")


def test_mismatch_shows_the_lowest_sample():
    text = rx_compare.table(rx_compare.read(CASES + "rx_values_schematic.csv"),
                            rx_compare.read(CASES + "rx_values_drawn.csv"))
    assert "| Image rejection, 10 mismatch samples (lowest) | tt | 48.6 dB | 41.3 dB |" in text


def test_a_row_in_neither_run_fails(tmp_path):
    short = tmp_path / "values.csv"
    text = open(CASES + "rx_values_schematic.csv").read().splitlines()
    short.write_text("\n".join(line for line in text if not line.startswith("rx_power_down")) + "\n")
    with pytest.raises(rx_compare.CompareError):
        rx_compare.table(rx_compare.read(short), rx_compare.read(short))


def test_an_unread_value_fails(tmp_path):
    broken = tmp_path / "values.csv"
    broken.write_text(open(CASES + "rx_values_schematic.csv").read().replace("0.958", "n/a"))
    with pytest.raises(rx_compare.CompareError):
        rx_compare.read(broken)


def test_the_document_keeps_what_is_outside_the_markers(tmp_path):
    document = tmp_path / "README.md"
    document.write_text(f"before\n{rx_compare.BEGIN}\nold\n{rx_compare.END}\nafter\n")
    rx_compare.rewrite(document, "| new |", "Runs named here.")
    assert document.read_text() == f"before\n{rx_compare.BEGIN}\nRuns named here.\n\n| new |\n{rx_compare.END}\nafter\n"
