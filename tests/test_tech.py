import json

import pytest

from cistack import tech

FROM_PDKMASTER = ["Act.a", "Act.b", "Act.c", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b", "Cnt.c",
                  "Cnt.d", "Cnt.e", "Cnt.f", "M1.a", "M1.b", "M1.c", "M1.c1", "M1.e", "V1.a", "V1.c", "V1.c1",
                  "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.i", "NW.a", "NW.b", "NW.c", "NW.d"]


@pytest.mark.parametrize("name", FROM_PDKMASTER)
def test_pdkmaster_values_equal_the_kit_table(name):
    table = tech.kit_rules()
    assert tech.rule(name) == round(table[name.replace(".", "_")] * 1000)


def test_values_that_only_the_kit_table_holds():
    assert (tech.rule("pSD.d1"), tech.rule("pSD.j"), tech.rule("LU.a"), tech.rule("NW.f")) == (30, 300, 20000, 240)
    assert tech.area("M1.d") == pytest.approx(0.09)


def test_missing_rule_names_it():
    with pytest.raises(tech.MissingRule, match="rule Cnt.zz is in neither"):
        tech.rule("Cnt.zz")


def test_rule_missing_from_the_kit_table_names_it(cases):
    with pytest.raises(tech.MissingRule, match="rule pSD.d1 is in neither"):
        tech.rule("pSD.d1", table=str(cases / "rules_without_psd_d1.json"))


def test_garbled_kit_table_fails(cases):
    with pytest.raises(tech.MissingRule, match="rules_garbled.json can't be read"):
        tech.rule("pSD.j", table=str(cases / "rules_garbled.json"))


def test_missing_layer_names_it():
    with pytest.raises(tech.MissingRule, match="layer Metal9 is not a layer"):
        tech.layer("Metal9")
    assert tech.layer("Metal1") == (8, 0)
    assert tech.outline_layer() == (189, 4)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    tech.kit_rules.cache_clear()
    try:
        with pytest.raises(tech.MissingRule, match="PDK_ROOT is not set"):
            tech.rule("pSD.j")
    finally:
        tech.kit_rules.cache_clear()
