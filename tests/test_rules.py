import json

import pytest

from itsy import ItsyError
from itsy.tech import RULES, check_against_deck, check_kit, deck_values, kit_root, load_rules

HEADER = "rule,part,value,unit,bound,layers,use\n"
CNT_A = "Cnt.a,,0.16,um,min,Cont,contact size\n"


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def deck():
    values, _ = deck_values()
    return values


def faults_with(rules, **values):
    return check_against_deck(rules.replaced(**values))


def appended(tmp_path, line):
    path = tmp_path / "rules.csv"
    text = RULES.read_text()
    path.write_text(text + ("" if text.endswith("\n") else "\n") + line + "\n")
    return path, len(path.read_text().splitlines())


# agreement with the kit
def test_every_row_agrees_with_the_deck(rules):
    assert len(list(rules)) > 0
    assert check_against_deck(rules) == []


def test_wide_metal_space_and_its_thresholds_are_rows(rules):
    rows = {row.key: row for row in rules}
    assert rows["M1.e"].bound == "min"
    assert (rows["M1.e.w"].part, rows["M1.e.w"].bound) == ("w", "max")
    assert (rows["M1.e.cr"].part, rows["M1.e.cr"].bound) == ("cr", "max")
    assert rules["M1.e"] > rules["M1.b"]


# a case just past each limit
def test_min_row_below_the_deck_fails(rules, deck):
    faults = faults_with(rules, Cnt_f=round(deck["Cnt_f"] - 0.005, 3))
    assert len(faults) == 1
    assert "Cnt.f" in faults[0] and "below" in faults[0]
    assert f"{RULES}:{rules.rows['Cnt.f'].line}:" in faults[0]


def test_min_row_at_the_deck_passes(rules, deck):
    assert faults_with(rules, Cnt_f=float(deck["Cnt_f"])) == []


def test_max_row_above_the_deck_fails(rules, deck):
    faults = faults_with(rules, LU_a=round(deck["LU_a"] + 0.005, 3))
    assert len(faults) == 1
    assert "LU.a" in faults[0] and "above" in faults[0]


def test_max_row_at_and_below_the_deck_passes(rules, deck):
    assert faults_with(rules, LU_a=float(deck["LU_a"])) == []
    assert faults_with(rules, LU_a=round(deck["LU_a"] - 0.005, 3)) == []


def test_threshold_row_above_the_deck_fails(rules, deck):
    faults = faults_with(rules, M1_e_w=round(deck["M1_e_w"] + 0.005, 3))
    assert len(faults) == 1
    assert "M1.e.w" in faults[0] and "above" in faults[0]


def test_run_threshold_above_the_deck_fails(rules, deck):
    faults = faults_with(rules, M1_e_cr=round(deck["M1_e_cr"] + 0.005, 3))
    assert len(faults) == 1 and "M1.e.cr" in faults[0]


@pytest.mark.parametrize("grid", [0.007, 0.0025])
def test_grid_not_a_multiple_fails(rules, grid):
    faults = faults_with(rules, grid=grid)
    assert len(faults) == 1 and "grid" in faults[0] and "multiple" in faults[0]


@pytest.mark.parametrize("grid", [0.005, 0.01])
def test_grid_a_multiple_passes(rules, grid):
    assert faults_with(rules, grid=grid) == []


def test_rule_the_deck_lacks_fails(tmp_path):
    path, line = appended(tmp_path, "Cnt.zz,,0.2,um,min,Cont,made-up rule")
    faults = check_against_deck(load_rules(path))
    assert faults == [f"{path}:{line}: the deck has no rule Cnt.zz"]


def test_rule_the_deck_never_prints_fails(tmp_path, deck):
    # pSD.h has a value in the deck's table but no check prints it
    assert "pSD_h" in deck
    path, line = appended(tmp_path, f"pSD.h,,{deck['pSD_h']},um,min,pSD,unprinted rule")
    faults = check_against_deck(load_rules(path))
    assert faults == [f"{path}:{line}: the deck has no rule pSD.h"]


# garbled tables
GARBLED = {
    "wrong header": ("rule,value,unit\nCnt.a,0.16,um\n", 1),
    "empty file": ("", 1),
    "too few fields": (HEADER + CNT_A + "Cnt.f,,0.11,um,min,Cont\n", 3),
    "too many fields": (HEADER + CNT_A + "Cnt.f,,0.11,um,min,Cont,gate,extra\n", 3),
    "not a number": (HEADER + CNT_A + "Cnt.f,,0.1l,um,min,Cont,gate\n", 3),
    "not finite": (HEADER + CNT_A + "Cnt.f,,nan,um,min,Cont,gate\n", 3),
    "negative": (HEADER + CNT_A + "Cnt.f,,-0.11,um,min,Cont,gate\n", 3),
    "unknown unit": (HEADER + CNT_A + "Cnt.f,,110,nm,min,Cont,gate\n", 3),
    "unknown bound": (HEADER + CNT_A + "Cnt.f,,0.11,um,least,Cont,gate\n", 3),
    "bad rule name": (HEADER + CNT_A + "Cnt f,,0.11,um,min,Cont,gate\n", 3),
    "duplicate row": (HEADER + CNT_A + "Cnt.f,,0.11,um,min,Cont,gate\n" + "Cnt.f,,0.12,um,min,Cont,gate\n", 4),
    "duplicate part": (HEADER + "M1.e,w,0.30,um,max,Metal1,width\n" + "M1.e,w,0.31,um,max,Metal1,width\n", 3),
}


@pytest.mark.parametrize("case", GARBLED, ids=list(GARBLED))
def test_garbled_table_names_file_and_line(tmp_path, case):
    text, line = GARBLED[case]
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(ItsyError) as caught:
        load_rules(path)
    assert str(caught.value).startswith(f"{path}:{line}:")


def test_empty_table_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text(HEADER + "\n")
    with pytest.raises(ItsyError, match="no rows") as caught:
        load_rules(path)
    assert str(path) in str(caught.value)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(ItsyError, match="missing") as caught:
        load_rules(path)
    assert str(path) in str(caught.value)


def test_unknown_key_fails(rules):
    with pytest.raises(ItsyError, match="Cnt.zz"):
        rules["Cnt.zz"]
    with pytest.raises(ItsyError, match="Cnt_zz"):
        rules.replaced(Cnt_zz=0.2)


# kit and deck
def test_unset_pdk_root_fails(rules, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ItsyError, match="PDK_ROOT is not set"):
        check_against_deck(rules)


def test_pdk_root_without_the_kit_fails(rules, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ItsyError, match="has no ihp-sg13g2 folder") as caught:
        check_against_deck(rules)
    assert str(tmp_path) in str(caught.value)


def fake_kit(root, values=None, deck=None):
    folder = root / "ihp-sg13g2/libs.tech/klayout/tech/drc"
    (folder / "rule_decks").mkdir(parents=True)
    if values is not None:
        (folder / "rule_decks/sg13g2_tech_default.json").write_text(values)
    if deck is not None:
        (folder / "rule_decks/main.drc").write_text(deck)
    return folder


def test_kit_without_rule_values_fails(rules, monkeypatch, tmp_path):
    fake_kit(tmp_path, deck="x.output('Cnt.f', 'gate')\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ItsyError, match="sg13g2_tech_default.json are missing"):
        check_against_deck(rules)


@pytest.mark.parametrize("values", ["{", '{"rules": {}}', "[]"], ids=["not json", "no drc_rules", "not an object"])
def test_garbled_rule_values_fail(rules, monkeypatch, tmp_path, values):
    fake_kit(tmp_path, values=values, deck="x.output('Cnt.f', 'gate')\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ItsyError, match="sg13g2_tech_default.json: can't read"):
        check_against_deck(rules)


def test_kit_without_decks_fails(rules, monkeypatch, tmp_path):
    fake_kit(tmp_path, values=json.dumps({"drc_rules": {"Cnt_f": 0.11}}))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ItsyError, match="no DRC deck under"):
        check_against_deck(rules)


def test_garbled_deck_value_fails(monkeypatch, tmp_path):
    fake_kit(tmp_path, values=json.dumps({"drc_rules": {"Cnt_f": "0.1l"}}), deck="x.output('Cnt.f', 'gate')\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    table = tmp_path / "rules.csv"
    table.write_text(HEADER + "Cnt.f,,0.11,um,min,Cont,gate\n")
    with pytest.raises(ItsyError, match="Cnt_f"):
        check_against_deck(load_rules(table))


def test_wrong_kit_fails(rules):
    with pytest.raises(ItsyError, match="nokit"):
        check_kit("nokit")
    with pytest.raises(ItsyError, match="nokit"):
        kit_root("nokit")
    with pytest.raises(ItsyError, match="nokit"):
        check_against_deck(rules, "nokit")
