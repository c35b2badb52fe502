"""Switch library build tests"""

import tomllib
from pathlib import Path

import klayout.db as klayout
import pytest

from kiesa.fit import read_fit
from kiesa.layout.finger import plan_finger
from kiesa.rules import read_rules
from kiesa.switches import read_design, switch_name

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_prediction_against_hand_calculation():
    # Fitted nfet at ss_2v5_125c: k' = 60.3854 uA/V2, Vt = 0.3153 V, and the
    # 5.45 um finger conducts 0.45/2 x 1.45 = 0.32625 % more per um than the
    # 5 um reference (the fit gives +1.45 % at 7 um).
    # Channel: 1 / (60.3854e-6 x 1.0032625 x 21.8 x (2.5 - 0.3153)) = 346.58 ohm
    # Terminals at the high resistance corner (280 ohm a contact, 23 a mcon,
    # 15 a via1, 126 ohm/sq of diffusion, 0.145 ohm/sq of metal):
    #   drain 280/16 + 23/15 + 15/7 + 126 x 0.055/10.9 + 0.145 x (1.18297
    #   + 0.20352) = 22.013 ohm, source 2 x 1/4 x (280/16 + 23/15 + 15/7
    #   + 126 x 0.055/5.45 + 0.145 x 1.18297) + 0.145 x 0.20352 = 11.339 ohm
    #   Total 346.58 + 22.013 + 11.339 = 379.93 ohm
    print("predicted Ron of sw_nfet_finger_r400 at ss_2v5_125c")
    fit = read_fit(ROOT / "data" / "device_fit.toml")["nfet_g5v0d10v5"]["ss_2v5_125c"]
    assert fit["kprime"] == pytest.approx(60.3854e-6, rel=1e-5)
    assert fit["vt"] == pytest.approx(0.3153, abs=1e-4)
    predictions = tomllib.loads((ROOT / "cells" / "switch_predictions.toml").read_text())
    switch = predictions["sw_nfet_finger_r400"]
    assert switch["finger_width_um"] == 5.45 and switch["finger_count"] == 2
    assert switch["channel_ohm"]["ss_2v5_125c"] == pytest.approx(346.58, rel=1e-4)
    assert switch["predicted_ohm"]["ss_2v5_125c"] == pytest.approx(379.93, rel=1e-4)


def test_targets_span_a_decade_with_a_pfet():
    sizing, switches = read_design(ROOT / "design" / "switches.toml")
    targets = [entry["target_ohm"] for entry in switches if entry["device"] == "nfet"]
    assert len(set(targets)) >= 3 and max(targets) / min(targets) >= 10
    assert any(entry["device"] == "pfet" for entry in switches)


def test_signoff_lists_every_switch():
    # One sign-off run a style, with the style in the cell names
    sizing, switches = read_design(ROOT / "design" / "switches.toml")
    names = {switch_name(entry["device"], entry["style"], entry["target_ohm"])
             for entry in switches}
    config = tomllib.loads((ROOT / "signoff" / "switches.toml").read_text())
    listed = set()
    for style in {entry["style"] for entry in switches}:
        listed |= {cell.replace("${style}", style) for cell in config["library"]["cells"]}
    print(f"{len(names)} switches in the design")
    assert names == listed


def test_plan_area_against_the_written_gds():
    # Second calculation of the drawn area, from the GDS that Magic wrote
    rules = read_rules(ROOT / "rules" / "sky130_g5v0d10v5.toml")
    predictions = tomllib.loads((ROOT / "cells" / "switch_predictions.toml").read_text())
    for name, switch in predictions.items():
        if switch["style"] != "finger":
            continue
        gds = ROOT / "build" / "gds" / f"{name}.gds"
        assert gds.is_file(), f"{gds} is not built; run make first"
        layout = klayout.Layout()
        layout.read(str(gds))
        box = layout.top_cell().dbbox()
        device = "nfet" if switch["device"].startswith("nfet") else "pfet"
        plan = plan_finger(rules, device, round(switch["finger_width_um"] * 1000),
                           switch["finger_count"])
        print(f"{name}: GDS {box.width() * box.height():.4f} um2, plan {plan.area_um2:.4f} um2")
        assert box.width() * box.height() == pytest.approx(plan.area_um2, rel=1e-6)


def test_missing_design_fails():
    with pytest.raises(ValueError, match="no switch design file"):
        read_design(CASES / "no_such_design.toml")


def test_non_numeric_margin_fails():
    with pytest.raises(ValueError, match="design_margin_pct is missing or not a number"):
        read_design(CASES / "switches_text_margin.toml")


def test_bad_target_fails():
    with pytest.raises(ValueError, match="no positive target_ohm"):
        read_design(CASES / "switches_negative_target.toml")
