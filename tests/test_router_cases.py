"""20 seeded random channels (tests/cases/router): routed, kit-DRC clean, LVS-connected against the
intended netlist written from each case, pair mismatch reported; a LEF with a pair swapped is caught."""
import importlib.util
import json

import pytest

from knip import drc, layout, lvs
from knip.rules import rule

import router_harness as H

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_router_cases")


VIA_PITCH_UM = rule("V2.a") + rule("V2.b")


@pytest.fixture(scope="module")
def routed(build_dir):
    top, netlist, reports = H.build_all()
    gds, spice = build_dir / "router_cases.gds", build_dir / "router_cases.spice"
    layout.write_gds(top, gds)
    spice.write_text(netlist)
    lines = ["| case | tracks | pair | length true / complement um | mismatch um | vias |", "|---|---|---|---|---|---|"]
    for case, (routing, _problems) in reports.items():
        for p, n in routing.pairs:
            lines.append(f"| {case} | {routing.tracks_used} | {p}/{n} | {routing.nets[p].length_um:.2f} / {routing.nets[n].length_um:.2f} "
                         f"| {routing.mismatch_um((p, n)):+.3f} | {routing.nets[p].vias}/{routing.nets[n].vias} |")
    (build_dir / "pair_mismatch.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return gds, spice, reports


def test_there_are_twenty_seeded_cases():
    assert len(H.CASES) >= 20
    assert len({json.loads(p.read_text())["seed"] for p in H.CASES}) == len(H.CASES)


def test_committed_cases_are_what_their_generator_writes():
    path = H.CASES[0].parent / "make_cases.py"
    spec = importlib.util.spec_from_file_location("make_cases", path)
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    assert {p.name: p.read_text() for p in H.CASES} == make_cases.case_files()


def test_router_connectivity_matches_the_lef_intent(routed):
    _, _, reports = routed
    assert {case: problems for case, (_r, problems) in reports.items() if problems} == {}


def test_pairs_are_matched_within_one_via_pitch_with_equal_vias(routed):
    _, _, reports = routed
    pairs = [(case, p, n, r) for case, (r, _) in reports.items() for p, n in r.pairs]
    assert len(pairs) >= 20
    for case, p, n, r in pairs:
        assert abs(r.mismatch_um((p, n))) <= VIA_PITCH_UM, f"{case} {p}/{n}: {r.mismatch_um((p, n))} um"
        assert r.nets[p].vias == r.nets[n].vias, f"{case} {p}/{n}: vias {r.nets[p].vias}/{r.nets[n].vias}"


def test_all_cases_are_drc_clean(routed, build_dir):
    gds, _, _ = routed
    result = drc.run_drc(gds, "router_cases", build_dir / "drc")
    assert result.clean, result.summary()


def test_all_cases_lvs_against_intended_netlists(routed, build_dir):
    gds, spice, _ = routed
    result = lvs.run_lvs(gds, "router_cases", spice, build_dir / "lvs")
    assert result.match, result.summary()


def test_a_pair_swapped_on_a_lef_is_caught(build_dir):
    # case 3 has the pair n2/n2b on slice s0 pins P2/P3: its LEF claims them the other way round
    case = json.loads(H.CASES[3].read_text())
    assert ["n2", "n2b"] in case["pairs"]
    top, netlist, reports = H.build_all(swap_case=3, swap=("s0", "P2", "P3"))
    gds, spice = build_dir / "swapped.gds", build_dir / "swapped.spice"
    layout.write_gds(top, gds)
    spice.write_text(netlist)
    result = lvs.run_lvs(gds, "router_cases", spice, build_dir / "lvs_swapped")
    assert not result.match
    assert "c03_s0_p2" in "\n".join(result.problems).lower(), result.summary()
