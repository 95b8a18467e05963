import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# each shadow in the calibrated bench stands for one device of the bank
SHADOWS = {
    "xshadow_master": "xpm_0",
    "xshadow_master_cascode": "xcm_0",
    **{f"xshadow_mirror{output}": f"xp{output}_0" for output in range(8)},
    **{f"xshadow_cascode{output}": f"xc{output}_0" for output in range(8)},
    "xshadow_feed": "xpr_0",
    "xshadow_feed_cascode": "xcr_0",
    "xshadow_bias_mirror": "xpb",
    "xshadow_bias_diode": "xpc",
    "xshadow_sink_diode": "xnd",
    "xshadow_sink": "xns",
}

# and each replica shadow for one device of the replica
REPLICA_SHADOWS = {
    "calibrated.sp": {"xshadow_rep_main": "xm1", "xshadow_rep_cascode": "xc1"},
    "step_settle.sp": {"xshadow_replica": "xm"},
    "track_step.sp": {"xshadow_replica": "xm"},
}


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].startswith("x"):
            sizes = dict(re.findall(r"(\w+)=([\d.]+)", line.split("$")[0]))
            found[words[0]] = (words[5], sizes.get("w"), sizes.get("l"), sizes.get("nf"))
    return found


def test_shadows_match_the_bank():
    bank = devices(ROOT / "cells" / "mirror_bank.spice")
    bench = devices(ROOT / "benches" / "calibrated.sp")
    for shadow, device in SHADOWS.items():
        assert bench[shadow] == bank[device], f"{shadow} differs from {device}"


def test_shadows_match_the_replica():
    replica = devices(ROOT / "cells" / "replica.spice")
    for deck, shadows in REPLICA_SHADOWS.items():
        bench = devices(ROOT / "benches" / deck)
        for shadow, device in shadows.items():
            assert bench[shadow] == replica[device], f"{shadow} in {deck} differs from {device}"


def test_every_shadow_is_checked():
    for deck in REPLICA_SHADOWS:
        bench = devices(ROOT / "benches" / deck)
        expected = set(REPLICA_SHADOWS[deck]) | (set(SHADOWS) if deck == "calibrated.sp" else set())
        assert sorted(name for name in bench if name.startswith("xshadow")) == sorted(expected)
