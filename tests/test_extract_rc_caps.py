"""Magic's R+C netlist counts the coupling of a labelled net twice and drops that of a renamed one
(upstream RTimothyEdwards/magic#550); knip.extract.fix_magic_rc_caps rebuilds its capacitors from the C
netlist. On a fresh extraction of cml_div2_tail: the defect is there in Magic's own output, and the
repaired netlist carries exactly the C netlist's capacitance per net, with Magic's resistors and devices."""
import collections
import re

import pytest

from knip import extract

from cml_support import built

SUBNODE = re.compile(r"\.[nt]\d+$")


def per_net(text: str) -> collections.Counter:
    total = collections.Counter()
    for a, b, v in extract._caps(text):
        for node in (a, b):
            total[SUBNODE.sub("", node).rstrip("#")] += v
    return total


def cards(text: str, kind: str) -> list[str]:
    return sorted(line for line in text.splitlines() if line[:1].upper() == kind)


@pytest.fixture(scope="module")
def extracted(build_dir):
    gds, _ = built("cml_div2_tail", build_dir)          # a folder of this worker's own
    out = extract.magic(gds, "cml_div2_tail", gds.parent / "magic")
    raw = {k: (gds.parent / "magic" / f"cml_div2_tail_{k}_raw.spice").read_text() for k in ("c", "rc")}
    return raw, out["c"].read_text(), out["rc"].read_text()


def test_magic_counts_a_labelled_nets_coupling_twice_and_drops_a_renamed_nets(extracted):
    raw, _, _ = extracted
    c, rc = per_net(raw["c"]), per_net(raw["rc"])
    assert rc["Q"] > 1.3 * c["Q"] and rc["CK"] > 1.3 * c["CK"], (rc["Q"], c["Q"], rc["CK"], c["CK"])
    # a net extresist renamed (its '#' gone) keeps less than the C netlist gives it
    renamed = [n for n in rc if n in c and re.fullmatch(r"a_\d+_\d+", n) and rc[n] < 0.8 * c[n]]
    assert renamed, "no renamed net lost its coupling: has Magic changed?"


def test_the_repaired_netlist_carries_the_c_netlists_capacitance_per_net(extracted):
    _, c_text, rc_text = extracted
    c, rc = per_net(c_text), per_net(rc_text)
    assert set(c) == set(rc)
    for net in c:
        assert rc[net] == pytest.approx(c[net], rel=2e-3, abs=1e-19), net


def test_resistors_and_devices_are_magics(extracted):
    raw, _, rc_text = extracted
    assert cards(rc_text, "R") == cards(raw["rc"], "R") and cards(rc_text, "X") == cards(raw["rc"], "X")
    assert len(cards(rc_text, "R")) > 20


TOY_C = """.subckt toy A B VSS
C0 A B 2f
C1 A VSS 1f
C2 B VSS 3f
.ends toy
"""
TOY_RC = """.subckt toy A B VSS
R0 A A.n0 10
R1 A.n0 A.t0 10
X0 A.t0 B VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 A B 2f
C1 A.n0 VSS 2f
C2 A.t0 VSS 1f
C3 B VSS 5f
.ends toy
"""


def test_a_split_net_keeps_its_coupling_once_and_its_ground_spread_as_extresist_spread_it():
    out = extract.fix_magic_rc_caps(TOY_RC, TOY_C)
    caps = {(a, b): v for a, b, v in extract._caps(out)}
    assert caps[("A", "B")] == pytest.approx(2e-15)
    assert caps[("A.n0", "VSS")] == pytest.approx(2 / 3 * 1e-15) and caps[("A.t0", "VSS")] == pytest.approx(1 / 3 * 1e-15)
    assert caps[("B", "VSS")] == pytest.approx(3e-15)
    assert out.rstrip().endswith(".ends toy") and "R1 A.n0 A.t0 10" in out


def test_a_net_missing_from_the_rc_netlist_is_refused():
    with pytest.raises(extract.ExtractError, match="net Z of Magic's C netlist"):
        extract.fix_magic_rc_caps(TOY_RC, TOY_C.replace("C2 B VSS 3f", "C2 Z VSS 3f"))
