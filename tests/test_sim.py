"""The ngspice runner turns every failure into an error, never into empty results."""
import pytest

from knip import netlist, sim, spec


def test_unknown_corner_is_refused():
    with pytest.raises(ValueError, match="unknown mos corner 'mos_xx'"):
        sim.TYPICAL.with_(mos="mos_xx")


def test_a_broken_deck_raises(build_dir):
    deck = sim.deck("broken", sim.TYPICAL, "XM1 d g 0 0 no_such_device w=1u l=0.13u\nVd d 0 1.2\nVg g 0 1.2",
                    control="op\nprint i(vd)")
    with pytest.raises(sim.SimError):
        sim.run(deck, build_dir, "broken")


def test_a_missing_measurement_raises(build_dir):
    deck = sim.deck("ok", sim.TYPICAL, "R1 a 0 1k\nV1 a 0 1", control="op\nprint i(v1)")
    log = sim.run(deck, build_dir, "ok")
    assert sim.measurements(log, ["i(v1)"])["i(v1)"] == pytest.approx(-1e-3)
    with pytest.raises(sim.SimError, match="no value for i\\(v2\\)"):
        sim.measurements(log, ["i(v2)"])


def test_corner_libraries_and_temperature_reach_the_deck():
    text = sim.deck("c", sim.SLOW, "")
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerHBT.lib hbt_wcs" in text
    assert ".lib cornerRES.lib res_wcs" in text and ".temp 125.0" in text


def test_lvs_device_cards_become_subcircuit_calls():
    text = "M1 d g s b sg13_lv_nmos w=1u l=0.13u\nR$2 a b sub rppd w=0.5u l=1u\nQ1 c b e s npn13G2 Nx=2\nR3 a b 1k\n"
    out = netlist.for_ngspice(text).splitlines()
    assert out[0].startswith("XM1 ") and out[1].startswith("XR_2 ") and out[2].startswith("XQ1 ")
    assert out[3] == "R3 a b 1k"


def test_a_finished_deck_is_not_run_again(build_dir):
    work = build_dir / "memo"
    deck = sim.deck("memo", sim.TYPICAL, "R1 a 0 2k\nV1 a 0 1", control="op\nprint i(v1)")
    sim.run(deck, work, "memo")
    first = (work / "memo.log").stat().st_mtime_ns
    assert sim.measurements(sim.run(deck, work, "memo"), ["i(v1)"])["i(v1)"] == pytest.approx(-0.5e-3)
    assert (work / "memo.log").stat().st_mtime_ns == first, "an unchanged finished deck ran again"
    (work / "memo.done").unlink()            # as after a run that was killed
    sim.run(deck, work, "memo")
    assert (work / "memo.log").stat().st_mtime_ns != first
    changed = deck.replace("2k", "4k")
    assert sim.measurements(sim.run(changed, work, "memo"), ["i(v1)"])["i(v1)"] == pytest.approx(-0.25e-3)


def test_job_slots_bound_the_tools_running_at_once(monkeypatch, tmp_path):
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor
    from knip import kit
    monkeypatch.setenv("KNIP_JOBS", "2")
    monkeypatch.setenv("KNIP_SLOT_DIR", str(tmp_path))     # apart from the slots the rest of the suite uses
    lock, now, peak = threading.Lock(), [0], [0]

    def job(cores):
        with kit.cpu_slots(cores):
            with lock:
                now[0] += cores
                peak[0] = max(peak[0], now[0])
            time.sleep(0.2)
            with lock:
                now[0] -= cores

    with ThreadPoolExecutor(6) as pool:
        list(pool.map(job, [1, 1, 2, 1, 1, 2]))
    assert peak[0] == 2
    monkeypatch.setenv("KNIP_JOBS", "zero")
    with pytest.raises(kit.KitError, match="KNIP_JOBS"):
        kit.job_slots()


def test_the_kit_spiceinit_is_copied_beside_the_deck(tmp_path):
    from knip import kit
    kit_init = kit.kit_file("libs.tech", "ngspice", ".spiceinit").read_bytes()
    fresh, stale = tmp_path / "fresh", tmp_path / "stale"
    stale.mkdir()
    (stale / ".spiceinit").write_text("* not the kit's\n")     # left by an older kit: must be replaced
    for work in (fresh, stale):
        deck = sim.deck("init", sim.TYPICAL, "R1 a 0 1k\nV1 a 0 1", control="op\nprint i(v1)")
        sim.run(deck, work, "init")
        assert (work / ".spiceinit").read_bytes() == kit_init, work


def _device_currents(corner, work):
    """|I| of an nmos and a pmos at |Vgs| = |Vds| = 1.2 V, an npn13G2 at Vbe = 0.85 V and a 0.5 x 1 um
    rppd at 1 V, at one corner."""
    body = ("Vd d 0 1.2\nXMN d d 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n"
            "Vp p 0 0\nVs s 0 1.2\nXMP p 0 s s sg13_lv_pmos w=1u l=0.13u ng=1\n"
            "Vc c 0 1.2\nVb b 0 0.85\nXQ1 c b 0 0 npn13G2 Nx=1 we=0.07u le=0.9u\n"
            "Vr r 0 1.0\nXR r 0 0 rppd w=0.5u l=1u\n")
    log = sim.run(sim.deck(f"devices {corner.name}", corner, body, control="op\nprint i(vd) i(vp) i(vc) i(vr)"),
                  work, f"devices_{corner.name}")
    m = sim.measurements(log, ["i(vd)", "i(vp)", "i(vc)", "i(vr)"])
    return {"n": abs(m["i(vd)"]), "p": abs(m["i(vp)"]), "npn": abs(m["i(vc)"]), "res": abs(m["i(vr)"])}


def test_every_extra_corner_runs_and_moves_the_devices_its_way(build_dir):
    """The spec's corners of `make corners`: each deck runs, and each device moves the way its corner
    says against typ; the best-case HBT and resistor sections move their way at typ's temperature."""
    typ = _device_currents(sim.TYPICAL, build_dir / "corners")
    up, down = (lambda a, b: a > 1.01 * b), (lambda a, b: a < 0.99 * b)
    expected = {"fast": {"n": up, "p": up}, "mos_sf": {"n": down, "p": up}, "mos_fs": {"n": up, "p": down},
                "cold_m40C": {"n": up}, "hot_125C": {"n": down}}
    for name in spec.corner_set("extra"):
        got = _device_currents(sim.corner(name), build_dir / "corners")
        for device, moved in expected.get(name, {}).items():
            assert moved(got[device], typ[device]), (name, device, got[device], typ[device])
    best = _device_currents(sim.TYPICAL.with_(hbt="hbt_bcs", res="res_bcs", name="bcs_typ"), build_dir / "corners")
    assert up(best["npn"], typ["npn"]) and up(best["res"], typ["res"]), (best, typ)
    assert sim.corner("supply_m10").vdd_scale == 0.9 and sim.corner("supply_p10").vdd_scale == 1.1
    with pytest.raises(KeyError, match="unknown corner 'xx'"):
        sim.corner("xx")
