"""One layout gives one extracted netlist: Magic's capacitor cards come in a run-dependent order
(and an R+C value moves in its fifth digit now and then); knip.extract.canonical_caps removes both."""
from knip.extract import canonical_caps

RUN_A = """.subckt x A B VDD VSS
R0 A a_1.n1 21.2411
C0 VDD A 0.32658f
C1 B A 0.43853f
C2 A VSS 0
.ends x
"""
RUN_B = """.subckt x A B VDD VSS
R0 A a_1.n1 21.2411
C0 A B 0.43854f
C1 VSS A 0
C2 A VDD 0.32658f
.ends x
"""


def test_two_runs_give_one_netlist():
    assert canonical_caps(RUN_A) == canonical_caps(RUN_B)


def test_only_capacitor_cards_change_and_none_is_lost():
    out = canonical_caps(RUN_A).splitlines()
    assert out[0] == ".subckt x A B VDD VSS" and out[1] == "R0 A a_1.n1 21.2411" and out[-1] == ".ends x"
    assert sorted(line.split()[3] for line in out if line.startswith("C")) == ["0", "0.3266f", "0.4385f"]
    assert [line.split()[0] for line in out if line.startswith("C")] == ["C0", "C1", "C2"]
