import tomllib
from pathlib import Path

import pytest

from benches import make_testmode_ramp as ramp
from benches import make_variants


def test_staircase_covers_half_an_lsb_beyond_the_outer_thresholds():
    first = (ramp.level(+1, 0) - ramp.level(-1, 0)) / ramp.LSB
    last = (ramp.level(+1, ramp.STEPS - 1) - ramp.level(-1, ramp.STEPS - 1)) / ramp.LSB
    assert first < -3.5 and last > 3.5
    assert (ramp.level(+1, 1) - ramp.level(-1, 1)) / ramp.LSB - first == pytest.approx(8 / 109)


BENCHES = [(bench, names) for part in make_variants.CONFIGS.values() for bench, names in part["benches"].items()]


@pytest.mark.parametrize("bench, names", BENCHES)
def test_each_variant_changes_one_setting(bench, names):
    deck = Path(f"benches/{bench}.sp").read_text()
    for name in names:
        lines = make_variants.variant(deck, *make_variants.VARIANTS[name]).splitlines()
        changed = [line for line in lines if line not in deck.splitlines() and not line.startswith(".include")]
        assert len(changed) == 1


def test_a_deck_without_the_setting_is_refused():
    with pytest.raises(SystemExit, match="xtrtol"):
        make_variants.variant("* deck\n.options klu\n.end\n", "set xtrtol=4", None)


@pytest.mark.parametrize("config", make_variants.CONFIGS)
def test_own_rows_take_the_locked_limits(config):
    signed = tomllib.loads(Path(f"signoff/{config}.toml").read_text())
    limits = tomllib.loads(Path(f"signoff/{config}.limits.toml").read_text())
    own = tomllib.loads(make_variants.configuration(config, signed, limits))
    part = make_variants.CONFIGS[config]
    locked = {row["name"]: row for row in limits["spec"]}
    rows = own["spec"]
    expected = [row for row in limits["spec"] if row["name"] in part["rows"]]
    assert len(rows) == sum(len(part["benches"][row["figure"].split(".")[0]]) for row in expected)
    for row in rows:
        name = next(one for one in part["rows"] if row["name"].startswith(f"own_{one}_"))
        for key in make_variants.ROW_KEYS:
            assert row.get(key) == locked[name].get(key)
