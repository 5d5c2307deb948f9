"""Known-answer and refusal checks of benches/product_decks.py."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "product_decks"
SCRIPT = ROOT / "benches" / "product_decks.py"
sys.path.insert(0, str(ROOT / "benches"))

import product_decks  # noqa: E402
from product_decks import DeckError, transform  # noqa: E402

FAILING = [
    ("no_include.sp", "no '.include cells/sitter_bias.spice'"),
    ("two_includes.sp", "a second"),
    ("no_instance.sp", "no instance"),
    ("other_include.sp", "expected '.include cells/sitter_bias.spice'"),
    ("short_instance.sp", "6 nodes, sitter_bias has 7 ports"),
    ("continued_instance.sp", "several lines"),
    ("already_product.sp", "already runs sitter_bias_vbg"),
    ("node_taken.sp", "already names vbg"),
    ("parameters.sp", "parameters"),
    ("no_title.sp", "no title"),
]


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_known_deck():
    source = CASES / "known.sp"
    deck = transform(source.read_text(), "tests/cases/product_decks/known.sp")
    assert deck == (CASES / "known.expected.sp").read_text()


def test_script_writes_the_known_deck(tmp_path):
    target = tmp_path / "benches" / "known.sp"
    result = run_script(CASES / "known.sp", target)
    assert result.returncode == 0, result.stderr
    assert target.read_text() == (CASES / "known.expected.sp").read_text()


def test_vbg_node_of_the_device_under_test_and_of_others():
    assert product_decks.vbg_node("xdut") == "vbg"
    assert product_decks.vbg_node("xbypass") == "vbg_xbypass"


@pytest.mark.parametrize("case, message", FAILING)
def test_transform_refuses(case, message):
    with pytest.raises(DeckError, match=message):
        transform((CASES / case).read_text(), case)


@pytest.mark.parametrize("case, message", FAILING)
def test_script_fails_and_writes_nothing(tmp_path, case, message):
    target = tmp_path / "deck.sp"
    result = run_script(CASES / case, target)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []


def test_empty_deck_fails():
    with pytest.raises(DeckError, match="no title"):
        transform("", "empty.sp")


def test_missing_source_fails(tmp_path):
    result = run_script(tmp_path / "absent.sp", tmp_path / "deck.sp")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "deck.sp").exists()
