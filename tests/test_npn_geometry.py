"""Our npn13G2 (knip.primitives) against the kit's own npn13G2 PCell (KLayout library SG13_dev).

knip.primitives draws the device from offsets taken from the kit's PCell code (NPN13G2_SHAPES, the
1.85 um emitter step, the ring); nothing else checks that they agree. Here the PCell is instantiated
by KLayout itself for several Nx, both devices are aligned on their first emitter window, and each
layer is compared by a KLayout XOR. This checks device geometry only: no cell of ours is a kit cell
copy (tests/test_kit_xor.py), and the primitive is drawn by our own code.

Result: every layer the kit's LVS reads for the device (EmWind, Activ.mask, nSD.block, TRANS, Activ
with the substrate-tie ring, pSD) and every contact and wiring layer (Cont, Via1, Metal2) XOR to
nothing for Nx = 1, 2, 4, 8 and 10; Metal1 too for Nx >= 2. Where they differ:

* Metal1 at Nx = 1: the kit's PCell draws a lower collector strap for Nx = 1 only (y 1.01..1.25 um
  from the emitter centre); ours uses the strap the kit draws for every Nx >= 2 (y 1.02..1.46 um) at
  all Nx. Both cover the collector contact bar, which is all the kit's LVS takes from it (the
  collector is recognised on Activ, not Metal1), so extraction gives the same device and nets; our
  strap, 0.21 um further up (and 0.01 um less below the contact bar, as the kit's own Nx >= 2 strap),
  is wiring that the DRC of every cell using it checks like any other Metal1.
* Metal1.pin / Metal2.pin / HeatTrans: the kit's PCell draws C and B pin boxes on Metal1.pin, an
  emitter pin 0.18 um shorter at each end than the Metal2 on Metal2.pin, and HeatTrans (a thermal
  marker); ours draws no Metal1.pin, the whole emitter Metal2 on Metal2.pin, and no HeatTrans. The
  kit's LVS reads none of the three (checked below, in its deck). Its DRC reads Metal2.pin to
  recognise the device, which recognises ours as it does the kit's (checked below), and in the Pin
  rules (a pin inside its metal: ours is the metal itself); HeatTrans only in its off-grid and
  angle checks."""
import os
import re

import klayout.db as kdb
import pytest

from knip import kit, primitives as prim
from knip.rules import layer, pcell, rule

NX = (1, 2, 4, 8, 10)

# Read by the kit's LVS to recognise the device and its terminals (kit notes, section 3).
DEVICE_LAYERS = ("EmWind", "Activ.mask", "nSD.block", "TRANS", "Activ", "pSD")
# The terminal contacts and wiring the PCell draws inside the device.
WIRING_LAYERS = ("Cont", "Via1", "Metal2")
# Drawn differently on purpose, each with the name the kit's LVS deck gives the layer: that deck
# must only define them (test_the_layers_not_compared_are_not_read_by_the_kit_lvs).
NOT_COMPARED = {"Metal1.pin": "metal1_pin", "Metal2.pin": "metal2_pin", "HeatTrans": "heattrans_drw"}

KLAYOUT_SCRIPT = """\
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
for nx in {nx!r}:
    device = layout.create_cell("npn13G2", "SG13_dev", {{"Nx": nx, "le": "{le}u", "we": "{we}u"}})
    if device is None:
        raise RuntimeError("the kit library SG13_dev has no PCell npn13G2 (is KLAYOUT_PATH the kit's?)")  # exit code 1
    top = layout.create_cell(f"kit_npn13G2_nx{{nx}}")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
layout.write({gds!r})
"""


@pytest.fixture(scope="module")
def kit_layout(build_dir):
    """The kit's PCell for every Nx, instantiated by KLayout with the kit's own library."""
    # one folder per pytest-xdist worker: each worker that runs a test of this module runs KLayout once
    work = build_dir / f"kit_npn13G2_{os.environ.get('PYTEST_XDIST_WORKER', 'main')}"
    work.mkdir(exist_ok=True)
    gds, script, log = work / "kit_npn13G2.gds", work / "kit_npn13G2.py", work / "kit_npn13G2.log"
    gds.unlink(missing_ok=True)
    # the PCell's le is the long side (the kit's code swaps le and we); the values are the primitive's own
    script.write_text(KLAYOUT_SCRIPT.format(nx=NX, le=rule("npn13G2.a"), we=pcell("npn13G2_minLE"), gds=str(gds)))
    code = kit.run([kit.tool("klayout"), "-zz", "-r", str(script)], cwd=work, log=log,
                   env={"KLAYOUT_PATH": str(kit.kit_file("libs.tech", "klayout"))})
    assert code == 0 and gds.is_file(), log.read_text()
    result = kdb.Layout()
    result.read(str(gds))
    return result


def _aligned(regions: dict, texts: dict) -> tuple[dict, dict]:
    """Shapes and texts moved so that the leftmost emitter window is centred on the origin."""
    window = min(regions[layer("EmWind")].each(), key=lambda p: (p.bbox().left, p.bbox().bottom)).bbox()
    move = kdb.Trans(-window.center().x, -window.center().y)
    return {k: r.transformed(move) for k, r in regions.items()}, {k: t.transformed(move) for k, t in texts.items()}


def kit_device(kit_layout, nx: int) -> tuple[dict, dict]:
    """The kit's device: merged shapes and texts by (layer, datatype), in nm."""
    cell = kit_layout.cell(f"kit_npn13G2_nx{nx}")
    regions, texts = {}, {}
    for index in kit_layout.layer_indexes():
        info = kit_layout.get_info(index)
        region = kdb.Region(cell.begin_shapes_rec(index)).merged()     # texts are left out
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region
        texts[(info.layer, info.datatype)] = kdb.Texts(cell.begin_shapes_rec(index))
    return _aligned(regions, texts)


def our_device(nx: int) -> tuple[dict, dict]:
    """Ours, in the same form."""
    cell = prim.npn13G2(nx=nx)
    regions: dict = {}
    texts: dict = {}
    for p in cell.polygons:
        regions.setdefault((p.layer, p.datatype), kdb.Region()).insert(
            kdb.Polygon([kdb.Point(round(x * 1000), round(y * 1000)) for x, y in p.points]))
    for label in cell.labels:
        x, y = label.origin
        texts.setdefault((label.layer, label.texttype), kdb.Texts()).insert(
            kdb.Text(label.text, kdb.Trans(round(x * 1000), round(y * 1000))))
    return _aligned({k: r.merged() for k, r in regions.items()}, texts)


def _where(kit_region, our_region) -> str:
    """The XOR, in words: what only the kit draws and what only we draw (nm, emitter-centred)."""
    return (f"kit only: {[str(p) for p in (kit_region - our_region).each()]}; "
            f"ours only: {[str(p) for p in (our_region - kit_region).each()]}")


@pytest.mark.parametrize("name", DEVICE_LAYERS + WIRING_LAYERS)
@pytest.mark.parametrize("nx", NX)
def test_layer_xors_to_nothing_against_the_kit_pcell(kit_layout, nx, name):
    theirs, ours = kit_device(kit_layout, nx)[0].get(layer(name)), our_device(nx)[0].get(layer(name))
    assert theirs is not None and ours is not None, f"{name} missing: kit {theirs is not None}, ours {ours is not None}"
    assert (theirs ^ ours).is_empty(), f"npn13G2 Nx={nx} {name}: {_where(theirs, ours)}"


@pytest.mark.parametrize("nx", NX)
def test_metal1_equals_the_kit_but_for_the_nx1_collector_strap(kit_layout, nx):
    theirs, ours = kit_device(kit_layout, nx)[0][layer("Metal1")], our_device(nx)[0][layer("Metal1")]
    if nx > 1:
        assert (theirs ^ ours).is_empty(), f"npn13G2 Nx={nx} Metal1: {_where(theirs, ours)}"
        return
    # Nx = 1: the only difference allowed is the collector strap, the Metal1 on the contact bar above
    # the emitter; everything else must XOR to nothing, and both straps must cover that contact bar.
    cont = kit_device(kit_layout, nx)[0][layer("Cont")]
    collector_cont = kdb.Region([p for p in cont.each() if p.bbox().bottom > 0])
    assert collector_cont.count() == 1
    their_strap, our_strap = theirs.interacting(collector_cont), ours.interacting(collector_cont)
    assert ((theirs - their_strap) ^ (ours - our_strap)).is_empty(), _where(theirs, ours)
    assert (collector_cont - their_strap).is_empty() and (collector_cont - our_strap).is_empty()
    assert not (their_strap ^ our_strap).is_empty(), "the kit's Nx=1 strap now equals ours: drop this exception"


@pytest.mark.parametrize("nx", NX)
def test_every_layer_either_compared_or_named(kit_layout, nx):
    """A layer the kit's PCell gains, or one we draw that it does not, is not passed over."""
    compared = {layer(n) for n in DEVICE_LAYERS + WIRING_LAYERS + ("Metal1",)}
    named = {layer(n) for n in NOT_COMPARED}
    assert set(kit_device(kit_layout, nx)[0]) == compared | named
    assert set(our_device(nx)[0]) <= set(kit_device(kit_layout, nx)[0])


def test_the_layers_not_compared_are_not_read_by_the_kit_lvs():
    """The kit's LVS decks only define these layers (and log their shape count): no derivation,
    connection or device extraction uses them, so how we draw them cannot change an LVS result."""
    decks = sorted(kit.kit_file("libs.tech", "klayout", "tech", "lvs").rglob("*.lvs"))
    assert decks
    for name, variable in NOT_COMPARED.items():
        uses = [line.strip() for deck in decks for line in deck.read_text(errors="replace").splitlines()
                if re.search(rf"\b{variable}\b", line)]
        allowed = {f"{variable} = get_polygons({layer(name)[0]}, {layer(name)[1]})",
                   f"count = {variable}.count()", f'logger.info("{variable} has #{{count}} polygons")'}
        assert uses and set(uses) <= allowed, (name, uses)


def _recognised_by_the_drc(regions: dict, texts: dict) -> kdb.Region:
    """The kit DRC deck's npn13G2 region (sg13g2_maximal.drc: emi2Pin, transG2): TRANS touching a TEXT
    'npn13G2' and covering a Metal2.pin shape inside TRANS that touches a TEXT 'E'."""
    marks = texts.get(layer("TEXT"), kdb.Texts())
    trans = regions[layer("TRANS")]
    emitter_pin = (regions.get(layer("Metal2.pin"), kdb.Region()) & trans).interacting(marks.with_text("E", False))
    return trans.interacting(marks.with_text("npn13G2", False)).covering(emitter_pin)


@pytest.mark.parametrize("nx", NX)
def test_the_drc_recognises_ours_as_it_does_the_kits(kit_layout, nx):
    theirs = _recognised_by_the_drc(*kit_device(kit_layout, nx))
    ours = _recognised_by_the_drc(*our_device(nx))
    assert theirs.count() == 1 and ours.count() == 1
    assert (theirs ^ ours).is_empty()
