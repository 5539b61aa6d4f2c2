# KNIP — first-stage divider cells for IHP SG13G2

KNIP is a small cell library for the IHP SG13G2 130 nm SiGe BiCMOS open PDK. It lays out rival
first-stage frequency-divider topologies in Python (gdstk) and compares them after extraction, so a
radar PLL team can choose its first divider stage on evidence: CML latch/÷2 with and without tail,
TSPC flip-flop/÷2, ECL latch/÷2 on npn13G2, against the kit's `sg13g2_dfrbp_1` wired as ÷2.

Every cell lives in `cells/<cell>/` with all its views side by side: a hand-written schematic
netlist (`<cell>.spice`, never derived from layout), LEF, Verilog with specify blocks, Liberty (row
cells) and `datasheet.md`. The generators and tools are the Python package `knip/`.

## Two commands on a fresh machine

```sh
make        # creates .venv (Python 3.11) and .venv-kpex (Python 3.12) if missing, builds every cell,
            # signs it off (kit DRC + LVS) and writes the comparison report
make test   # the test suite (what CI runs through .ci/run)
```

Needs: the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE` (a Python with klayout,
docopt and pandas, for the kit's run_drc.py / run_lvs.py), and klayout, magic, netgen, ngspice,
iverilog, openroad and sta on PATH. `make` stops with one line per missing piece
(`python -m knip check-env`). `PDK` is forced to `ihp-sg13g2` inside the project whatever the shell says.

Other targets: `make gds` (writes `build/gds/<cell>.gds`, top cell `<cell>`), `make verify`
(kit DRC and LVS of every layout), `make bench-verify` (wall time of DRC, LVS and extraction of
the primitives gallery).

Python packages (pinned in `requirements.txt`): gdstk, numpy, scipy, matplotlib, pytest,
pytest-xdist (parallel test modules) and klayout (reads LVS databases). pytest stays at 8.4: with
pytest 9, pytest-xdist 3.8 no longer tags `xdist_group` tests (pytest 9 keeps node ids elsewhere), so
`--dist loadgroup` silently spread a module's heavy fixtures over several workers writing one folder;
`tests/conftest.py` now stops the run if grouping is lost. klayout-pex, which needs
Python 3.12, has its own venv `.venv-kpex` (`requirements-kpex.txt`). Every package named in the
issues is served; none was replaced.

## What stands on what

| module | job |
|---|---|
| `knip/kit.py` | where the kit and tools are; one clear error per missing piece; runs tools |
| `knip/spec.py` | reads the spec, `../shared/spec/knip.toml` (or `$KNIP_SPEC`): corners, corner sets, baseline, checks |
| `knip/rules.py` | rule values from `sg13g2_tech_mod.json` (`drc_rules`) and, for deck-only rules such as `npnG2.d`, from `sg13g2_maximal.drc`; layer numbers from the kit's `sg13g2.lyp` |
| `knip/layout.py` | grid, rectangles, pins (shape on `<metal>.pin`, text on `<metal>.text`), ports, placement, GDS writing |
| `knip/primitives.py` | `sg13_lv_nmos`, `sg13_lv_pmos` (w, l, ng; fingers joined by poly and metal), `rppd` (w, l), `npn13G2` (nx 1..10, unrotated, with the DRC marker set), `ntap1`, `ptap1` (plain taps) |
| `knip/drc.py` | the kit's `run_drc.py`, full deck with `--no_density`, lyrdb parsed into (rule, cell, location) |
| `knip/lvs.py` | the kit's `run_lvs.py --run_mode=deep`; match = the log signature and an lvsdb with every circuit, net name and pin matched |
| `knip/extract.py` | Magic (C and R+C) with the npn13G2 repair and the R+C capacitance repair, kit-LVS device netlist, klayout-pex 2.5D coupling C |
| `knip/sim.py` | ngspice runner: kit `.spiceinit` beside each deck, corners by section name, every failure an error |
| `knip/netlist.py` | reading subcircuit ports and device cards; LVS-form cards called as kit subcircuits for ngspice |
| `knip/catalog.py` | every layout by name: generator, hand-written schematic, LEF writer; cell modules in `knip/cells/` are found automatically |
| `knip/template.py`, `knip/router.py`, `knip/wiring.py` | the differential slice template, the channel router, in-cell Metal1/Metal2 wiring |
| `knip/cells/` | one module per family: `cml.py`, `bias.py`, `tspc.py` (with `rowcell.py`), `ecl.py` |
| `knip/views.py`, `knip/verilog.py` | LEF from the layout (and the check that it sits on it), behavioural Verilog |
| `knip/bench.py` | the one bench core: the DUT, its waveform, the extraction cache (Magic R+C, `build/extract/<cell>/`), the kit flop's wiring (÷2 and flop, our pin names) |
| `knip/libbench.py`, `knip/liberty.py`, `knip/libparse.py`, `knip/libcheck.py` | the row cells' Liberty benches, the tables and text written from them, a Liberty reader, and CI's check of every entry by decks of its own |
| `knip/division.py` | the one decision on division (and self-oscillation) that every bench and check uses |
| `knip/divbench.py`, `knip/charz.py`, `knip/report.py` | the divider benches, the characterisation of every rival, the comparison report and datasheets |
| `knip/measurements.py`, `knip/figcheck.py` | `reports/measurements.json` (every committed figure); CI's checks of each figure by simulations of their own |
| `knip/rowbench.py`, `knip/modelcheck.py` | tspc_div2 against the kit flop on a square clock; the Verilog models against the extracted netlists |
| `knip/leakdrift.py`, `knip/powercheck.py` | how long each row cell's leakage holds after its last edge (`leak_hold_us`); OpenSTA's report_power on each row cell against ngspice |
| `knip/damage.py` | damaged copies of layouts, for the tests that prove a check can fail |
| `knip/flow.py` | the OpenROAD-flow-scripts block with our row cells |

### Extraction routes

* **Magic** (kit magicrc): `lvs`, `c` and `rc` netlists. Magic mis-extracts npn13G2 three ways —
  le/we swapped, Nx dropped (one device per ring) and the emitter left on an isolated node, because
  the kit's Magic tech has no emitter-window-to-Metal1 contact. `knip.extract.fix_magic_npn`
  repairs each npn line from the layout (emitter renamed to the Metal2 net above it, both names
  asked of Magic with `getnode`; Nx = windows in the TRANS region; le/we as drawn), and fails
  loudly where it cannot. The raw Magic output is kept as `*_raw.spice`.
  Magic's **R+C** netlist also miscounts capacitance (upstream issue magic#550): `extresist` adds every
  coupling capacitor of a net it splits into a resistor network to that net's capacitance to substrate,
  and `ext2spice` still writes the coupling card where the net keeps its name. Labelled nets (pins,
  the master latch's outputs) so carried their coupling twice — on `cml_div2_tail` Q 18.0 fF against
  the C netlist's 11.1 fF, CK 15.2 against 9.0 — while nets it renamed lost theirs (5.1 → 2.6 fF).
  `knip.extract.fix_magic_rc_caps` rebuilds the R+C capacitors from the C netlist: each net's
  capacitance to substrate spread over its resistor subnodes in the proportions extresist gave them,
  each coupling capacitor between the nets' named nodes (where ext2spice itself puts the ones it
  keeps); resistors and devices stay Magic's, and per net the repaired netlist carries exactly the C
  netlist's capacitance (`tests/test_extract_rc_caps.py`, which also shows the defect in Magic's own
  output). On `ecl_div2` at tt the highest toggle rate was 90.4 GHz as Magic wrote the netlist, is
  96.6 GHz repaired and 99.2 GHz from the C netlist alone (no wiring resistance). Every figure of the
  project from before this repair was pessimistic on the pin nets.
* **KLayout**: the kit LVS's extracted netlist (devices only; it merges parallel fingers, so it is
  the device reference, not a simulation netlist) and **klayout-pex** 2.5D coupling capacitance
  (`--mode CC`), which keeps fingers separate. kpex runs its own LVS and exits 0 whatever it
  finds, so its netlist is accepted only when its devices, fingers merged, equal the kit LVS's.
  kpex's same-layer coupling is about half of Magic's (see the kit notes); every figure says which
  extractor it came from.

### Proof of the foundation (`make test`)

The gallery `primitives` (nmos/pmos w 0.15–10 µm, l 0.13–1 µm, ng 1/2/4; rppd w 0.5/1 µm,
l 1–10 µm; npn13G2 Nx 1/2/4/8; both taps) is kit-DRC clean and LVS-matches its hand-written netlist
`tests/cases/primitives/primitives.spice`. Drain currents at |Vgs| = |Vds| = 1.2 V, rppd resistance
and npn Ic at Vbe = 0.85 V from the Magic C, Magic R+C and kpex netlists lie within 5 % of the
schematic at mos_tt and at mos_ss (largest deviation: Magic R+C on the 0.5 × 1 µm rppd, +4.7 % at
res_typ and +4.3 % at res_wcs, from the extracted head metal). Damaged copies — a Metal1 gap below
M1.b, a gate below Gat.a, the only gate contact removed, two labels swapped — are reported as
exactly that (the named nets and nothing else). Our npn13G2 equals the kit's own PCell (KLayout,
SG13_dev) layer by layer for Nx = 1, 2, 4, 8, 10 (`tests/test_npn_geometry.py`), except the Nx = 1
collector strap on Metal1, which the kit draws shorter; both cover the contact and the kit LVS reads
the collector from Activ. `python -m knip check-env` names each missing tool on its own line
(tested with a stand-in PATH).

## The differential slice template

Every CML, ECL and bias slice is drawn on one template (`knip/template.py`), so any two abut, mirrored
or not; differential cells are rows of slices with a channel above, routed by `knip/router.py`.

<!-- template-table: generated from knip.template.readme_table(); tests/test_template.py keeps them equal -->
| template | value |
|---|---|
| height | 12.60 um = 30 x 0.42 um Metal2 tracks |
| width | a multiple of 0.96 um |
| VSS / VDD rails | Metal1, 0.60 um wide, centred on y = 0 / y = 12.60 um |
| VB | Metal2 track 2 (y = 0.84 um), 0.20 um wide, across the whole slice |
| signal pins | Metal2 pads 0.20 x 0.72 um centred on track 27 (y = 11.34 um), on Metal3 columns x = 0.24 + k x 0.48 um; true left of complement in adjacent columns |
| ptap1 | 0.44 um square, centred on y = 0 under the VSS rail, at x = 0.48 + k x 0.96 um |
| ntap1 / NWell | none: the slices hold no PMOS |
| pSD | only in the taps (y = +-0.25 um), rppd heads and npn13G2 rings |
| edge keep-out | 0.36 um from the left/right edge for devices and signal metal |
| Metal3 | none inside slices: reserved for the channel router's vertical branches |
| channel | above the row: Metal2 trunks on tracks 31, 32, ... (y = k x 0.42 um), Metal3 branches on the columns |
<!-- end template-table -->

The channel router puts Metal2 trunks on the channel tracks and Metal3 branches on the columns,
Via2 at every junction. Each differential pair is routed on two tracks `pair_gap_tracks` apart (1:
side by side; the dividers use 2, an empty track between true and complement, whose coupling a
differential signal sees twice); of the schemes it tries (true below complement, the reverse, or a
crossover that swaps the two tracks half way on two jog tracks)
it keeps the one with the smallest drawn-length difference, and balances what is left by extending
the shorter trunk from its own ends (a stub carries the same wire capacitance). True and complement end
with the same number of vias. Unroutable input raises `RouteError` naming the net or pair before
anything is drawn: too many nets for the channel, a pin off the Metal3 column grid or off the template's
pin track, two nets on one column, a pair leaving on different sides, and a pair whose drawn lengths
would still differ by more than one via pitch (V2.a + V2.b = 0.41 um) or whose via counts differ
(`tests/test_router.py`, with 1000 seeded random pairs: each routes within the limit or is refused by name).

Every cell of the template, dividers included, abuts every other: `tests/test_slice_array.py` puts each
pair of the eight cells side by side with each pair of their edges facing (A, B, A mirrored, B mirrored,
A), once as drawn and once flipped about the shared VSS rail, 360 placements, kit-DRC clean.

## CML rivals and the bias slice

`cml_lat_tail` / `cml_div2_tail` (NMOS tail biased by VB) and `cml_lat_pseudo` / `cml_div2_pseudo`
(the same latch with the clock pair's sources on VSS) are slices of the template above
(`knip/cells/cml.py`); a ÷2 is a master and a slave latch abutted, the slave mirrored so that the
pins of both latches face each other across the shared edge, the slave's QB fed back to the master's
D, wired by the channel router with its three pairs (CK/CKB, the master's Q/QB, the slave's Q/QB)
length-matched (mismatch 0.000 um, equal vias; see each ÷2's datasheet); the slave's Q/QB pads are
the divider's output pins. This floorplan was chosen on the extracted `ecl_div2`, the rival most
sensitive to wiring (Magic R+C before its capacitance repair, tt, 400 mV): the first one (slave as
drawn, pair trunks side by side, Q/QB led out to the right edge) toggled to 65.6 GHz; an empty track
between a pair's trunks gave 77.1 GHz, the mirrored slave with the pads as pins 79.9 GHz. The channel
then routes the slave's Q/QB pair first (lowest tracks, shortest branches: it is the output), balances
each pair by stubs rather than a crossover where stubs suffice, keeps four tracks between true and
complement and two empty tracks above each pair (`cml.PAIR_GAP_TRACKS`, `PAIR_SEPARATION_TRACKS`,
`ROUTE_FIRST`): ecl_div2 90 → 96 GHz, at the price of a taller channel (17 → 27 tracks). The master latch is clocked by CKB
and the slave by CK, so Q toggles after every rising edge of CK − CKB, as the Verilog model says; the
datasheets' clock-to-Q is measured from that edge (until this was put right, the master ran on CK, the
output moved after the falling edge, and the model carried half a period inside its "delay": 168.9 ps
for cml_div2_tail, whose delay is 43.9 ps). Each cell is kit-DRC clean, LVS-matches its hand-written
schematic, and abuts every other cell of the template. Sizing was done with the extracted layout in the loop; the reasoning,
device table and measured figures are in each `datasheet.md` (generated from the measurements).

`bias_vb` (`knip/cells/bias.py`) makes VB for the tails: it is **rppd-set** (RREF from VDD into a
diode NMOS, mirrored 1:5.5 by every 22 um tail on the row), with a dummy tail whose drain is the pin
IOUT. Its stated DC test on the extracted netlist (VB and the dummy tail's current with IOUT at 0.3 V,
at mos_tt/res_typ and mos_ss/res_wcs, against the hand-written schematic's values) is in its datasheet
and `tests/test_bias.py`; the extracted mirror gives 18 % less current than the schematic at tt, most
of it lost in the source wiring to the VSS rail (the datasheet shows the netlist with that wiring
shorted).

**Sizing and targets.** The CML latches were re-sized by a schematic-level search (about 600 designs,
kit models, 15 fF per output node for wiring, a hold check at 1 GHz at tt and at ss, 125 °C, 1.08 V)
and then on the extracted layout. The kit's sg13_lv_nmos reaches its peak fT (about 63 GHz at
VDS 0.6 V) only at 0.2–0.35 mA/um, VGS 1.0–1.15 V, which a stack at 1.2 V cannot give the pairs; they
run at 0.03–0.08 mA/um (fT 25–45 GHz, gm/Id 6–9 /V), and a latch that still holds needs about 0.5 V of
swing. What helped: a cross-coupled pair well under half the data pair, a clock pair as wide as the
data pair, a wide tail near triode (tail variant), a lower clock common mode (0.8 V tail, 0.75 V
pseudo), narrow fingers for a narrow slice. **The 24 GHz target is not met**: after extraction
`cml_div2_tail` divides 200 mV from 6.96 to 12.2 GHz at typ and 6.18 to 8.0 GHz at slow (highest toggle
13.5 / 9.19 GHz at 400 mV; it was 4.2–6.7 / 3.7–5.8 GHz before the re-sizing and the capacitance
repair), the pseudo-differential one 5.22–11.3 / 5.54–8.32 GHz (12.7 GHz at typ; at slow its output
swing falls below 0.2 × VDD at 9.56 GHz while it still divides to 9.95 GHz). The clock's common mode
scales with the supply: 0.80 / 0.72 V (tail) and 0.75 / 0.675 V (pseudo) at typ / slow; left at 0.8 V,
cml_div2_tail does not divide 4 GHz at slow. No amplitude up to 1.2 V divides at 24 GHz; the best
holding sizing found reaches 16 GHz (tail) and 18 GHz (pseudo) at 200 mV at
schematic level, so the devices, not the wiring, set the limit. `reports/comparison.md` has both side
by side; the datasheets give the sizes and the reasoning.

Planted faults (`tests/test_cml_faults.py`): the cross-coupled drains of `cml_lat_pseudo` cut from
the Q/QB lines — the ÷2 no longer divides; the VB contact of `cml_lat_tail` removed — LVS fails on
VB; a `cml_lat_tail` LEF with Q and QB exchanged used to route `cml_div2_tail` — LVS fails, naming
the output pair.

## ECL rival on npn13G2

`ecl_lat` / `ecl_div2` (`knip/cells/ecl.py`) are bipolar current-mode latches on the same slice
template: clock pair QC/QCB over data pair QD/QDB and latch pair QLA/QLB, an npn13G2 tail QT with
emitter degeneration mirrored from `bias_ecl` (`knip/cells/bias_ecl.py`, a diode-connected npn13G2
reference on VB), rppd loads, **no emitter followers** (a follower would put the off transistor of a
pair at VCE = two VBE drops, over the model's vce_max). Every npn13G2 has Nx = 2 (emitters
0.07 × 0.9 µm, unrotated) so the tail current sits on the flat top of the fT curve per emitter.
Supply 2.5 V (×0.9 at slow, the clock common mode with it); the datasheet has the fT-against-current table that chose the current
density and a headroom table of every HBT's largest VCE and VBC, DC and transient, at hbt_typ and
hbt_wcs (largest VCE 1.11 V, against 1.6 V). Both cells are kit-DRC clean, LVS-match (Nx, we and le
right) and abut every other cell of the template (`tests/test_slice_array.py`). Magic's npn13G2 errors
(le/we swapped, Nx dropped, emitter isolated) are repaired and checked against the kit LVS extraction
(`tests/test_ecl_extract.py`); CI checks that the extracted `ecl_div2` divides at 30 GHz with at least
0.6 V Q−QB swing and follows its Verilog model at typ and slow (`tests/test_models.py`), and that the
same bench fails it at 200 GHz (`tests/test_ecl_speed.py`).

**Measured (reports/measurements.json): 102.0 GHz highest toggle rate at typ**, set by division (the
brief's 100 GHz is met; the spec's 120 GHz is not), **66.2 GHz at slow**,
where the output Q−QB swing falls below 0.2 × VDD (0.45 V) while the divider still divides to 74.6 GHz;
200 mV band 4.27–102.0 GHz at typ and 4.44–64.9 GHz at slow, 27.3 mW at typ. The way there, on the extracted ÷2 at tt
(the sweep is in `EclSizes`, `knip/cells/ecl.py`): the schematic alone toggles to about 130 GHz; the
first floorplan reached 65.6 GHz, the mirrored divider floorplan 79.9, more tail current with smaller
loads 89.7 (stopped by the model's valid 3 mA per emitter; the `bias_ecl` replica tail now draws
2.95 mA per emitter at tt), the channel routing above 96; then a shorter Q net (the latch pair drawn
QLB, QLA, so Q spans three devices instead of four, and Q/QB pads over QD), 2.4 um loads and RE 5.0 um
gave 101 GHz on Magic's R+C netlist as it was, and its capacitance repair (see Extraction routes)
102.8 GHz under the old division decision (102.0 GHz under the present one and its 2 % walk). More emitters at the same density do not help (Nx = 3: 86 GHz,
Nx = 4: 84 GHz on the earlier floorplan). Near 100 GHz on the unrepaired netlist single rates dropped a
toggle (99.4, 99.7 GHz) while 100 and 101 GHz divided; on the repaired one every 1 GHz step from 60
to 103 GHz divides and 104 GHz does not.

## Characterisation and the comparison

**Corners** come from the spec (`../shared/spec/knip.toml`, read by `knip/spec.py`, never copied):
`sim.corner(name)` builds any `[corners.<name>]` section (MOS, HBT and RES library sections,
temperature, supply scale); `sim.TYPICAL` and `sim.SLOW` are the spec's `typ` (mos_tt / hbt_typ /
res_typ, 25 °C, nominal supply) and `slow` (mos_ss / hbt_wcs / res_wcs, 125 °C, supply × 0.9). Every
figure is made at the spec's default set (typ, slow); `make corners` runs its `extra` set (fast,
mos_sf, mos_fs, cold_m40C, hot_125C, supply_m10, supply_p10) into the same file and table. A test
runs a deck at each of them and checks that nmos and pmos currents move their way against typ, and the
best-case HBT and resistor sections theirs (`tests/test_sim.py`). A missing spec is one line of
`python -m knip check-env`.

**One division decision** (`knip/division.py`) serves every bench: the shared divider bench, the row
bench, the Liberty min_period, the model checks and CI's figure checks. Each run settles 20 input
periods and counts 16 (one more as slack; near its edge a divider takes many periods to lock from its
start: tspc_div2 at 4.7 GHz did not within 8 and did within 36). Division is judged on the **rising**
crossings of the output alone (Q − QB, or Q − VDD/2), so a duty cycle away from 50 % costs nothing: a
real swing (0.2 × VDD for the figures), one phase against the input (the rising crossings modulo the
input period concentrate to at least 0.9), exactly 8 rising crossings in the 16 counted periods (the
window's edges placed half a period from the crossings' phase, so a clock-to-Q near a whole period is
never miscounted), and every rising-to-rising interval 2T within 10 %. Rising crossings are counted
with hysteresis (a quarter of the swing floor), so ringing around zero is one crossing. Each gate has
its just-inside and just-past cases in `tests/test_divbench.py` (one crossing too many and too few, an
interval 9 % and 11 % off, a phase concentration of 0.915 and 0.885, a swing 1 % over and under the
floor). The clock-to-Q delay is the mean of the rising and the falling output crossings' phases after
the rising input crossing, each taken on its own. **Self-oscillation** (the clock held at its common
mode) is reported when the output swings at least 0.1 × VDD and completes at least 20 periods in the
second half of a run long enough for the slowest oscillation of its family (CMOS 200 ns, CML 20 ns,
ECL 10 ns); otherwise the figure is "none above" 20 / that half (0.2, 2 and 4 GHz).

`make characterise` runs the shared divider benches (`knip/divbench.py`, `knip/charz.py`) on every
rival's **Magic R+C** netlist (the extractor of record; the kit's `sg13g2_dfrbp_1` is read as it is
from the kit GDS and wired as a ÷2 with QN to D) at typ and slow: self-oscillation, the
input-sensitivity curve (smallest amplitude that divides, over a frequency grid wide enough to show
both edges, to 15 % in amplitude; the frequencies are searched in ascending order, each search
starting from the threshold found at the one before), the 200 mV band read from it and both its edges
walked in 2 % steps from the grid point that divides toward the one that does not (a lower edge on the
grid's lowest point is shown as "<="), the highest toggle rate at the family's stated amplitude (400 mV
differential for CML/ECL, rail to rail for CMOS) walked the same way (near its edge a divider's verdict
need not be monotonic: a bisection lands anywhere among islands, the walk on the edge of the region
that divides throughout), **labelled by what ends it**: `division`, or `swing` where the output falls
below the 0.2 × VDD floor while it still divides, with the rate where division itself stops (at a
0.05 × VDD floor) beside it; current, power, Q−QB and Q swing, clock-to-Q and energy per output cycle
at a stated point (the grid frequency nearest half the toggle rate, at the stated amplitude); area from
the prBoundary; and a time-step check (that point and the toggle rate rerun at half the step). The
clock's common mode (CML, ECL) and DC level (CMOS) scale with the supply at every corner, like every
other DC level of the bench; the datasheets state both values (left at 0.8 V at slow, cml_div2_tail
does not divide 4 GHz). Transients run with trapezoidal integration and the KLU solver at 40 points per
input period (against 100 points the extracted CML ÷2 at 8 GHz moved by under 2 mV); the ECL rival caps
the step at 5 ps (at 12.5 ps the trapezoidal rule rang into a singular matrix on its few-ps edges), CMOS
rivals at 10 ps.

The figures go to **one committed file, `reports/measurements.json`**, keyed
`<cell>.<corner>.<quantity>` (`knip/measurements.py` names every quantity): the comparison
(`reports/comparison.md`), the datasheets' measured tables, the Verilog models' delays and the plots are
written from it by `make report`, and nothing else. **CI does not regenerate it**: `tests/test_figures.py`
holds every figure in it to simulations of its own at bracket points (`knip/figcheck.py`): a toggle rate
divides at 0.95× and, at 1.10×, does not divide (or, swing-limited, its swing falls below the floor there,
and its division limit is checked the same way); a 200 mV band divides at 1.05× its lower and 0.95× its
upper edge and not at 0.90× the lower (a grid floor: divides there) nor 1.10× the upper; each curve
threshold divides at 1.05× and not at 1/1.25×; self-oscillation is found again within 5 % at half the
step, and none where none is stated; current, power, swings, delay and energy are rerun at half the
step within 5 %; area is read back from the GDS with KLayout; supplies, common modes, corner sections
and temperatures are compared with the spec and the rival's declaration, ratios with the figures they
divide; a figure that no check covers fails. `tests/test_figcheck_cases.py` shows that each kind of check
fails just past its limit: the committed figure ×2 and ×0.5, the typ and slow figures exchanged, a band's
edges exchanged, a delay taken from the other clock edge, a point figure 7 % off, a swing-limited rate
labelled as a division limit, a ratio doubled. The full characterisation (curves, searches, plots) stays
in `make` and `make characterise`, which prints its time.

Every tool run of the project (ngspice, Magic, KLayout, OpenROAD) first takes a job slot: lock files
under `build/.slots`, as many as the machine has cores (`KNIP_JOBS` overrides), shared by every
thread and every test worker, so parallel benches queue instead of loading the machine several times
over. A deck that already ran to completion unchanged is not run again (`sim.run` keeps a stamp of
deck, ngspice and kit beside its log), and two callers of one deck in one folder take turns. Magic
writes its capacitor cards in a run-dependent order; `knip.extract.canonical_caps` sorts them and keeps
four digits, so one layout gives one netlist. All ten rival-corners run side by side with a progress
line per rival, beside the row bench of the TSPC datasheets (`knip/rowbench.py`).

The Verilog models are held to the extracted netlists (`tests/test_models.py`, typ and slow): every
divider and every cell with a data input (`cml_lat_*`, `ecl_lat`, `tspc_dff`, with a 24-bit data
pattern) gives the model's output sequence, sampled once per period; and since a divider toggling on
the wrong clock edge gives the same sequence, its output must also cross within a quarter period of
the model's delay after the rising edge (`modelcheck.edge_problem`). Current-mode and HBT dividers
state a swing at their check point (CML: 0.6 V Q−QB p-p at 2 GHz and 600 mV; ECL: 0.6 V at 30 GHz and
400 mV), checked there at both corners and written in their datasheets.

`make report` writes `build/report/report.md` with the PNG plots (sensitivity curves per corner with
the 200 mV line, toggle rate and power against area, each rival's transient at its highest toggle
rate), the committed summary `reports/comparison.md` (one table, the first-stage recommendation for
a 24 GHz and a 77 GHz-after-÷2 radar PLL, and the reference papers' figures labelled with their
node as context only), and the generated datasheets and Verilog models.

## Row cells: TSPC flip-flop and divide-by-2

`tspc_dff` (rising-edge D flip-flop, pins CLK D Q QB VDD VSS) and `tspc_div2` (the same flop with
S3 = QB fed back to D inside the cell, pins CLK Q QB VDD VSS) are row cells on the kit's CoreSite
grid: 12.96 × 3.78 µm (27 sites), **48.99 µm²** each, against 52.62 µm² for `sg13g2_dfrbp_1`.
Each output has its own inverter from the stage-3 node S3 (Q = !S3; QB = !QI with QI = !S3 an
internal inverter), so a load on Q does not slow QB and the divider's loop (fed from S3) sees
neither output's load.
`knip/rowcell.py` reads the row conventions by code from the kit's stdcell LEF and GDS (site,
rails, NWell band, tap strips, pSD bands, rail contact pitch, how close kit cells come to their
boundary) and places `knip.primitives` devices in the row; `knip/cells/tspc.py` draws the cells
(series partners side by side joined by one Metal1 strap, the other nets on vertical Metal1 spines,
CLK, X and S3 on Metal2). Both cells **carry their own taps** (contacted ptap/ntap strips under both
rails, like the kit's), so a lone cell passes the kit DRC including LU.b. Each is kit-DRC clean,
LVS-matches its hand-written schematic, and is DRC clean between kit cells in rows flipped about
their shared rails and mirrored left to right; with D and CLK labels swapped LVS fails.

Sizing targets the toggle loop CLK↑ → Y↓ → S3↑ → X (details in the datasheets, which are written
from the measurements like every other). Two benches compare `tspc_div2` with the kit's flop wired as a
÷2, both after Magic R+C extraction:

* the **row bench** (`knip/rowbench.py`, figures checked by `tests/test_figures.py`): a square clock with
  edges of min(5 % T, 20 ps), 2 fF on Q — the flops themselves. tspc_div2 reaches 6.73 GHz at typ and
  4.02 GHz at slow against 2.64 and 1.62 GHz (**2.55× and 2.48×**), at 0.42× the energy per output
  cycle at both corners (57.1 against 137.3 fJ at 2 GHz, 46.1 against 111.0 fJ at 1 GHz); area 48.99
  against 52.62 µm². Being dynamic, it has a lowest toggle rate: 26.4 kHz at slow (125 °C); at typ it
  still divides at the search's 10 kHz floor.
* the **shared first-stage bench** (`knip/charz.py`, every rival): a sine clock of 600 mV peak around
  VDD/2, as a VCO would give it, 5 fF per output. There tspc_div2 toggles to 3.88 GHz at typ and
  2.64 GHz at slow against 2.39 and 1.46 GHz: **1.62×** at typ and **1.81×** at slow (the spec's 2× is
  met at neither); its 200 mV band is <=0.5–1.55 GHz at typ and <=0.5–0.92 GHz at slow (the kit flop's
  <=0.5–1.78 and <=0.5–1.08). A dynamic flop loses more on a slow clock edge than the static one, its
  precharge and evaluate devices conducting together while the clock crosses mid-rail; behind a
  sharp-edged buffer it keeps its 2.5×.
* **the price of QB's own driver**: QB's delay no longer depends on Q's load (it was 1.6–1.8× its table
  with Q loaded; now within 2 %), but the extra inverter on S3 and its Metal2 run (S3: 3.26 → 3.98 fF
  extracted, plus 0.9 µm of gate) slowed the loop: the row bench's f_max fell from 7.30 to 6.73 GHz at
  typ (−8 %) and the shared bench's toggle rate from 4.69 to 3.88 GHz (−17 %); area grew from 43.55 to
  48.99 µm². A smaller QI inverter, or a floorplan that keeps S3's run off the Q spine, would win part
  of it back.
* **self-oscillation**: with its clock held at VDD/2 every TSPC stage conducts like an inverter and the
  loop D → X → Y → S3 → D is a ring of three inversions: tspc_div2 oscillates at 0.593 GHz (output) at
  typ and 0.319 GHz at slow; the kit flop shows none above 0.2 GHz.

**Liberty from our own ngspice runs** (`make liberty`, `knip/libbench.py` benches, `knip/liberty.py`
tables and text). lctime is not served by the package registry we reach ("no matching distribution");
charlib 1.0.0 is served but needs a forked PySpice published only as a git repository, and it writes
neither power nor min_period. So the benches are our own, on top of `knip.sim`, and characterise the
**Magic R+C netlist** (the extractor of record for the row cells), per cell and corner (typ: mos_tt
1.20 V 25 °C in `<cell>.lib`; slow: mos_ss 1.08 V 125 °C in `<cell>_slow.lib`), in the kit's units and
thresholds (read from the spec's `[liberty]`). What each entry is:

| entry | how it is measured |
|---|---|
| CLK→Q, CLK→QB delay and transition | one transient per point of a 5 × 5 grid (CLK slew 0.02/0.1/0.3/0.7/1.2 ns × load 1/4/10/25/50 fF), the measured output loaded and the other at 1 fF |
| internal_power of Q and QB | the rising CLK edge that switches them, (E_VDD + E_VSS)/2, less the load's own ½·C·VDD², which OpenSTA adds as switching power on the output's net; Q's table with QB at 1 fF less half the edge at 1 fF on both, QB's likewise, so the two tables and the two loads' switching power add up to the edge. The kit does the same in most of its cells (its typical tables of sg13g2_inv_1, nand2_1, dlhq_1 and dfrbpq_1 are flat in load) but not in sg13g2_dfrbp_1, whose tables grow by ½·VDD² a pF: OpenSTA counts that load twice. Before, ours carried the load too: OpenSTA overshot the supply energy by up to 47 % at 25 fF |
| internal_power of CLK, by `when` | edges that switch no output: rising edges with D = Q, every falling edge in each (D, Q) state (tspc_div2: after Q rose, after it fell); an edge that switches Q is 0 here, as in the kit's files. Each in its steady state: after a full cycle in the same state, a fall with D ≠ Q after D moved in a high phase whose rise kept Q (`libbench.DFF_CLOCK_SCRIPT`; a fall right after Q rose costs more: `fall D&Q` at typ and 0.1 ns was −1.12 fJ, steady it is −1.67). With D = Q = 1 a TSPC clock cycle costs almost nothing (0.01 fJ at typ, 0.1 ns), with D = Q = 0 stage 2 discharges and precharges every cycle (14.2 fJ) |
| internal_power of D, by `when` (tspc_dff) | D pulses that are not captured, with CLK high and with CLK low, the mean over Q = 0 and 1 |
| energy windows | each from its edge to the next event, every event the cell's own settling time after the ramp before it (below); a window whose last fifth holds over 1 % of its energy is an error, not a figure (the old 1 ns window closed while Q still charged 25 fF at slow). The CLK and D energy runs keep 2.5 ns windows: their length is part of what those entries are, and `knip.libcheck` uses the same |
| settling time | measured once per cell and corner: rising CLK edges of 0.02 ns at the smallest and the largest load, 6 ns apart; settled is where the supply current above its quiet level has delivered all but 1 % of the edge's charge after the ramp. Events wait 3 × that (interpolated in load, at least 0.5 ns): tspc_dff at typ 0.26 ns at 1 fF and 0.98 ns at 50 fF measured, so 0.78 and 2.95 ns, where fixed 1.5 ns + 60 ns/pF stood before |
| setup and hold (tspc_dff) | the D timing at which CLK→Q has grown by **20 %** over its value with D 2 ns from the edge (one reference per CLK slew, D's edge fast), Q within 10 % of VDD of the captured value the settling time after the clock's *next falling edge*, which comes **1 µs** after the measured edge (`libbench.CLK_PHASE_NS`), 5 × 5 grid of D and CLK slews; and never within **1 ps** of a D timing at which the capture fails outright: where the push-out point lies nearer, the constraint is that boundary (to 0.5 ps) plus 1 ps; values rounded up, never down. Near the boundary the edge leaves a node part-way and it drifts while CLK stays high (Q at 0.8 VDD and more for nanoseconds), so how long the phase lasts decides the capture: tspc_dff's hold fall boundary at typ and 1.2/1.2 ns slews lies 1 ps below a table taken with CLK falling 2 ns after the edge, 20–50 ps above it after 10 ns high, 50–100 ps after 30 and 100 ns, 120–130 ps after 1 µs (read with CLK still high, as before issue 28, the table lay 1–9 ps on the failing side even of the 2 ns boundary). The constraints hold for clock phases up to 1 µs (clocks of 500 kHz and faster at 50 % duty) and for every case the edge can meet (`libbench.capture_cases`): the phase after it 1 µs or the settling time, and, for hold, D taking the value to hold in the high phase after the edge before (as a flop of the same clock drives it) or in the low phase before the edge. The push-out is searched in the first case (1 µs, D in the high phase); then the capture must hold 1 ps below the point in every case, else the constraint is the highest case's boundary plus 1 ps. At slow, D settling in the high phase moves hold fall's boundary 10–60 ps above D settling in the low phase, wherever in the high phase D moves. Each point's search starts from the points before it (the plane through three neighbours; along the table's edges half the straight line's step), brackets with two probes 4 ps either side, and steps by secant on the logarithm of the push-out (which grows about exponentially as D nears the edge) until CLK→Q is within 0.5 ps of the limit or the bracket is 0.5 ps wide; at most 20 probes in each case, else an error. That is the criterion the kit's own tables follow: over all 36 points of sg13g2_dfrbp_1's typ tables (schematic netlist, 1 fF loads) a 20 % push-out lands within 11 ps of the kit (mean 4 ps; 17.5 % fits best on average, 3.7 ps; 10 % is 13 ps pessimistic on average, pass/fail 18 ps optimistic and below the kit at every point). `tests/test_liberty_kit.py` runs this very bench on the kit flop at 8 points: within 3 % of CLK→Q of the kit's table each, pass/fail below it each |
| min_pulse_width | the narrowest CLK high and low pulse, reaching the rail, that still captures (toggles) with Q still right after the phase that follows, the **widest over every state** the pulse can meet (`libbench.pulse_states`: tspc_dff capturing 1 over Q = 0, 0 over Q = 1, and holding either; tspc_div2 after one and after two full cycles, so from Q = 0 and from Q = 1; each before a phase of 1 µs and one of the settling time: a high pulse needs 2–5 % more width before a long low phase, a low pulse more before a short high phase), to 0.25 ps, rounded up, by halving from a bracket around a guess (the ramp + 25 ps at the first slew; towards the kink the width's excess over its ramp about halves from point to point), at most 16 probes; each table has a point at the slew where the pulse stops being the flop's and becomes its own ramps', so it holds between its points |
| min_period | the shortest period at which the cell toggles as a divide-by-2 (tspc_dff with QB wired to D), by `knip.division`, a log bisection from 0.5–16 GHz to 0.34 % (ten runs) |
| max_transition, max_capacitance | the last slew (the cell still divides there: checked; with much slower clock edges a TSPC stops dividing, at typ between 1.5 and 2 ns) and the last load of the tables |
| leakage_power by `when` | supply power per (CLK, D, Q) state read 1 µs after the last edge, in decks with no resistor to ground (until 5957c82 every deck carried ngspice's `.option rshunt=1e12`, a 1 TΩ resistor from every node to ground, whose current was most of the leakage at typ: cell_leakage_power fell 287 → 171 pW for tspc_dff and 324 → 212 pW for tspc_div2, and 9 and 8 % at slow; the row cells' decks, and every deck without an HBT, converge without it and no aid that adds current replaced it; a deck with an npn13G2 keeps it, as the VBIC model's operating point at 125 °C comes out NaN without it in the ECL bias, headroom and device-gallery decks, and there it adds 1 pA a volt against milliamperes: `knip.sim.deck`); cell_leakage_power is the mean of the states, as the kit's. The switched nodes settle by the read, and later the floating ones drift: `make characterise` (`knip.leakdrift`) runs every state to 10 µs and states how long it holds (supply power under 2 × its reading, Q kept): tspc_dff 3.7 µs at typ (`!CLK&D&!Q`, a slow creep) and 1.8 µs at slow (`CLK&!D&Q`, Q lost between 2 and 5 µs), tspc_div2 every state to 10 µs at typ and 1.7 µs at slow (`CLK&Q`, the current runs away to microwatts), in the measurements as `leak_hold_us` and in the datasheets |
| capacitance | the charge a 0.1 ns ramp draws from the pin, rising and falling averaged, / VDD |

**How the benches run** (`knip/libbench.py`). Every bench is a *search*: it asks for the transients it
needs next and is handed their waveforms. `libbench.drive` runs all searches of a cell and corner side by
side, round by round: the transients every unfinished search asks for are gathered, up to 8 of one shape
(the same pins driven and loaded) to one ngspice process, the first as the deck gives it and each next
one after `alter`ing its sources and loads, so the kit's models load once per batch instead of once per
transient. Each transient starts from its own operating point; a batch's deck folder is named by its
text, so a batch asked for again is read back (`knip.sim` memoises a deck by its text, the ngspice binary
and the kit's model files, by path, size and time). The Liberty transients run under ngspice's
truncation-error control tightened to reltol 1e-5 with the step free up to 100 ps: on tspc_dff's fastest
arc (0.02 ns, 1 fF, typ) CLK→Q lands within 0.01 ps, the transitions within 1.1 % and the edge energies
within 0.1 % of a run capped at 0.5 ps, in 728 time points where the old 2 ps cap took 5090 (reltol 1e-4
moved CLK→Q near the setup boundary by up to 9 ps, so it is not used). The checks (`knip.libcheck`) keep
fixed 1–2 ps steps of their own. min_period and the slew reach run on the row bench's divider runs
(`divider_wave`) beside the searches. `make liberty` (both cells, both corners, the four cell-corners side
by side) and `python -m knip.liberty <cell> --<corner>` print their time and CPU time.
`tests/test_libbench_search.py` runs the searches on made-up curves without a simulator: setup/hold lands
within 0.5 ps of the push-out from starts on either side, and on the later of the push-out point and a cliff
plus 1 ps with the cliff 0.2 to 3 ps below the point (both orders), a pulse width within 0.25 ps and the
widest state's wherever it stands, each bound on the probe count is an error, the settling time is the
slowest edge's wherever it stands, every CLK energy of the script follows a cycle in its own state (the
old script fails that), and the shortest leakage hold is the least state's in either order.

What issue 28 changed in the tables against 0652ebc (`python -m knip.liberty`, compared entry by entry
with the copies kept in `tests/cases/liberty_before_28/`): cell_leakage_power −40 % (tspc_dff typ), −35 %
(tspc_div2 typ), −9 and −8 % at slow (the shunt); tspc_div2's min_pulse_width high at 0.02 ns 0.0691 →
0.0933 ns at typ and 0.1054 → 0.1425 ns at slow (the other state, and a long phase after the pulse),
tspc_dff's 0.0671 → 0.0715 and 0.0997 → 0.1094 ns, the low pulses within 0.7 ps; hold fall of tspc_dff +31
to +140 ps at typ and +64 to +329 ps at slow (the 1 µs phase, D settling in the high phase before, Q read
after the next falling edge, the 1 ps margin), every other setup and hold entry within 0.8 ps; CLK `fall D&Q` −0.95..−1.49 → −1.53..−1.77 fJ over the slews at typ (steady
state), the other `when` energies within 0.01 fJ; Q and QB internal_power lower by ½·C·VDD² at each load
(0.7 fJ at 1 fF to 36 fJ at 50 fF at typ; to within 0.014 fJ); delays within 0.22 ps (0.14 %), transitions
within 0.61 ps (0.55 %), capacitances within 1.9 % (tspc_div2's CLK at typ, 9.09 → 9.26 fF), min_period
within 1.1 % (tspc_div2 at typ, 0.1471 → 0.1487 ns: its 0.34 % search, and the shunt). `make characterise`
without the shunt (932 decks, run afresh at 0652ebc with only that line removed) gave every divider figure of
`reports/measurements.json` back unchanged at its committed resolution, tspc_div2's lowest toggle rate
(≤ 10 kHz at typ, 26.42 kHz at slow, a 5 % log bisection) among them.
`tests/test_liberty_current.py` regenerates every Liberty
file and Verilog model and compares it with the committed one as text.

**Every entry is checked in CI by a simulation of its own** (`knip/libcheck.py`, `tests/test_liberty.py`):
decks written apart from the benches', values read by ngspice's `.meas`, searches of their own, at points
between table points (delays, transitions and Q/QB energies at three slews of the table between its
loads, where bilinear interpolation holds to well under 1 % — between the slews of a 5-point table it is
up to 3 % off on its own; setup and hold, pulse widths and CLK/D energies between slews), within the spec's
`arc_tolerance` (10 %; for setup and hold 10 % of CLK→Q at that point). The checks hold the entries to the
definitions of issue 28 with stimuli of their own: every pulse-width state (tspc_dff capturing 1 and 0 and
holding D = Q, the divider from Q = 0 and Q = 1) before a 1 µs and a 2 ns phase, the widest; the CLK
energies each after a full cycle in its state; Q and QB energies less the load's ½·C·VDD²; setup and hold
with Q read after a 1 µs high phase and its falling edge, and a finding of their own that the table is never
below the capture's pass/fail boundary (after a 1 µs and a 2 ns phase, with D taking the value to hold
inside the priming edge's falling ramp, a history the benches do not use) by more than 0.25 ps, at D 0.0447
/ CLK 0.9165 ns, where the file from before issue 28 lay 4.9 ps on the failing side at typ. The largest
disagreement of each entry type over both cells and corners (the committed files, `python -m
knip.libcheck`): delays 1.0 % (2.0 % with the other output loaded as well), transitions 1.8 %, Q and QB
energies 0.8 %, CLK and D energies 1.1 and 1.3 % (of the value, or of 1 fJ below it), setup and hold 0.9 %
of CLK→Q, the capture boundary at least 1.3 ps below the table, pulse widths 5.2 % (tspc_div2's high pulse
at slow), min_period 0.2 %, leakage per state 5.3 % (tspc_div2 at slow, `!CLK&!Q`; cell_leakage_power
1.5 %), capacitance 1.9 %. The checks' arcs, energies and short-phase pulse widths run at a fixed 1 ps
step where the benches run under truncation-error control, so a table that moved with the step would show;
their runs with a 1 µs phase run under reltol 1e-5 with the step free up to 5 ns. The checks' searches
start at the file's value and step on a fixed grid of their own resolution, widening until they bracket,
so where they land does not depend on the file (a file far off costs more runs, not a wrong value). Each comparison has its just-past cases,
which fail: every table and scalar moved on its own to 11 % above and 11 % below the simulation at its
first checked point (setup and hold by 0.11 of CLK→Q, an energy under 1 fJ by 0.11 fJ), every table
doubled and halved, rise and fall exchanged wherever the simulation tells them apart, every timing sense
and type flipped, setup and hold exchanged, functions inverted, CLK→Q halved (the spec's fault
`liberty_delay_halved`), leakage read 5 ns after the last edge; a setup or hold value just below the
capture boundary. And the files from before issue 28 (`tests/cases/liberty_before_28/`) fail where an outside
bench found them wrong: tspc_div2's high pulse width (typ and slow), CLK `fall D&Q` (the fall right after
Q rose), hold fall on the failing side of the capture, cell_leakage_power at typ (the shunt's current), and
Q and QB energies at the largest load checked (the load inside). OpenSTA reads every file with the kit's
without a warning and reports slews, capacitances and pulse widths from them.

**What OpenSTA's report_power gives** (`knip/powercheck.py`, `tests/test_power_sta.py`, `python -m
knip.powercheck`). OpenSTA 3.1.0's report_power for one instance of each row cell, with its Liberty file,
is held to the power ngspice draws from the cell's VDD in the same operation, on a deck of the check's own
(the Magic R+C netlist): a 1 GHz clock, 0.1 ns CLK and D slews, 1, 10 and 25 fF on Q and on QB, tspc_dff
with D moving once a period (Q toggles every cycle) and holding D = 1 and D = 0, tspc_div2 dividing; within
10 % or 0.2 fJ a period, at typ and slow. With the committed files (internal + switching + leakage against
ngspice): tspc_div2 +0.3 to +0.4 % at typ and +0.8 to +1.2 % at slow; tspc_dff +6.6 / +4.3 / +2.8 % at
1 / 10 / 25 fF at typ and +7.3 / +4.8 / +3.4 % at slow; a flop holding D = 1 0.010 µW against −0.001 µW at
typ (0.01 fJ a cycle), holding D = 0 +2.4 % (typ) and +3.3 % (slow). The files from before issue 28 (the
copies in `tests/cases/liberty_before_28/`) failed it: their Q and QB tables held the loads' ½·C·VDD², which
OpenSTA adds again as switching power, so tspc_dff came out +13 / +42 / +63 % at typ (both outputs loaded),
tspc_div2 +6 / +36 / +58 %, and the flop holding D = 1 cost 0.6 fJ a cycle against 0.00 simulated. What
OpenSTA can and cannot do:
* tspc_dff: OpenSTA derives Q's activity from D's. The flop's remaining +1.6 to +1.7 µW at 1 GHz (+1.6 fJ a
  period, most of the +6.6 % at 1 fF) is OpenSTA's own: it weighs each CLK and D `when` state by the product
  of its pins' duties, as if D and Q were independent, where in this operation D = Q at every falling edge
  and D ≠ Q at every rising one.
* tspc_div2: OpenSTA gives Q and QB no activity. Its only input is the clock, whose pins OpenSTA's activity
  propagation never visits, and its next_state names no pin; activity set on Q or QB (`set_power_activity
  -pins`, `read_saif`, `read_vcd`, all of which OpenSTA reports as annotated) is not used, and no true
  Liberty form of the cell changes that. report_power alone gives 9–20 % of the divider's power (the CLK
  falling-edge energy only). What works is to declare the outputs as what they are, clocks at half the rate:
  `create_generated_clock -name q -source [get_ports clk] -divide_by 2 [get_pins u1/Q]` and the same with
  `-invert` on QB (the figures above); with the instance's own CLK pin as the source OpenSTA 3.1.0's timing
  update does not end. `set_power_activity -global -activity 1 -duty 0.5` gives the same totals.
  `tests/cases/block/block.sdc` declares no generated clocks for the block's divider, so a report_power of the
  block undercounts it: that SDC times the block and is left as it is. The fast corner is
not characterised yet: the block reuses the typical files there.

**Block** (`make block`, `knip/flow.py`, `tests/cases/block/`): a 4-bit counter of kit flops, a
`tspc_dff` sampling its MSB and a `tspc_div2`, through OpenROAD-flow-scripts on ihp-sg13g2 (our
LEF/GDS/typ/slow Liberty as ADDITIONAL_*, our cells in DONT_USE_CELLS, die 150 × 150 µm, core
20..130 µm, no CTS dummy loads; output under `build/block`). Result: ORFS 119 s, WNS 0 at a
2 ns clock; the merged GDS is kit-DRC clean (full deck) and kit-LVS matches the netlist from
`write_cdl -include_fillers` over the kit CDL and our schematics.

## CI and its time

`.ci/run` runs `make test` on a clean clone (fresh `.venv` and `.venv-kpex`, every cell rebuilt,
signed off and extracted from source; nothing cached is committed) with one pytest worker per core
(`nproc`, so `taskset` limits it too). It prints the set-up's time, `tests/conftest.py` the time of each
stage (test module: its tests' set-up, call and tear-down summed), and `.ci/run` the whole run's. CI checks
the committed figures (`tests/test_figures.py`, `tests/test_figcheck_cases.py`) instead of regenerating
the characterisation, which stays in `make characterise` (289 s on 8 cores); it does regenerate every
Liberty file (`tests/test_liberty_current.py`). Every ngspice run has one thread (`set num_threads=1` in
every deck): ngspice's default of two OpenMP threads gained no wall time on these netlists and doubled the
CPU each run took from the job slots. Measured on this machine, clean clone, empty HOME, at 19b06b8 (this
change; the tree then differed from the one committed only in this README and the run records of
`reports/measurements.json`), beside 21e858b (before it):

| cores | 21e858b | 19b06b8 | longest stages at 19b06b8 | 622f0d4 (issue 28) | longest stages at 622f0d4 |
|---|---|---|---|---|---|
| 8 | 39 min (2338 s; 2274 s in a second run), 404 passed | 7.1 min (set-up 50 s, tests 376 s), 421 tests, 419 passed | test_liberty_current 369 s, test_figcheck_cases 368 s, test_figures 353 s, test_liberty 320 s, test_liberty_kit 226 s, test_gallery 155 s | **9.8 min** (set-up 50 s, tests 538 s), 531 passed | test_liberty_current 475 s, test_figcheck_cases 460 s, test_liberty 441 s, test_figures 385 s, test_liberty_kit 258 s, test_models 192 s |
| 2 (`taskset -c 0,1`) | 72 min (4331 s), 404 passed | 22.1 min (set-up 50 s, tests 1274 s), 421 tests, 419 passed | test_liberty_current 534 s, test_figures 498 s, test_figcheck_cases 416 s, test_liberty 318 s, test_harness_faults 143 s, test_block 132 s | **31.1 min** (set-up 41 s, tests 1825 s), 531 passed | test_liberty_current 889 s, test_figures 654 s, test_figcheck_cases 631 s, test_liberty 512 s, test_liberty_kit 172 s, test_block 119 s |

At 622f0d4 (issue 28) CI takes 9 minutes more on two cores, within the spec's 35: the Liberty regeneration
does what the corrected entries ask (every capture case and pulse state, `tspc_dff.typ.liberty_cpu_s`
above), libcheck checks them in kind, and the leakage-hold figures and OpenSTA's power are checked by runs
of their own (`test_figures`, `test_figcheck_cases`, `test_power_sta`). The margin left is 3.9 minutes.

The two that failed at 19b06b8 are `tests/test_run_records.py`'s checks that these very records are
committed: they could only be written once the runs had ended. Later clean-clone runs on 8 cores, all
green: a76a271 (the records added) 421 passed in 9.5 min (set-up 65 s, tests 503 s), 1c066d2 (the
search tests added) 440 passed in 9.9 min (57 s, 536 s); every stage took longer than at 19b06b8 by about
the same share, so the machine was slower then, not the suite. `reports/measurements.json` holds them as
`ci.two_cores.minutes` and `ci.eight_cores.minutes`, each with the commit it measured
(`ci.<machine>.minutes_commit`), and `knip.figcheck` holds each to being a positive number that names a
commit of the history (it cannot rerun CI).

`python -m knip.liberty tspc_dff --typ`, from scratch (`build/liberty/tspc_dff` removed), on two cores
(`taskset -c 0,1`):

| | 21e858b | 19b06b8 | 4bde9ed (issue 28) |
|---|---|---|---|
| wall time | 1120 s | 142 s | 272 s |
| CPU (Python and every ngspice it ran) | 2136 CPU-s, 173 jobs (one ngspice run per probe, about 1600 runs) | 214 CPU-s, 76 searches in 75 rounds: 641 transients in 122 ngspice processes, and 12 divider runs of min_period and the slew reach | **385 CPU-s** (`tspc_dff.typ.liberty_cpu_s`): 1083 transients (767 of setup and hold, 246 of pulse widths) and the same 12 divider runs |
| output | the committed file | the committed file, byte for byte (run twice) | the committed file |

**Not met:** the spec's target `liberty_cpu_tspc_dff_typ` (at most 267 CPU-s) is missed since issue 28 by
385 CPU-s. What the entries now hold costs it: each setup and hold point is captured in every case an edge
can meet (two for setup, four for hold, each after a 1 µs phase where one run before took 2 ns), each pulse
width in eight states (tspc_dff) where one was tried; the other cases are tried only at the point found
(one probe each where they hold) and the other pulse states only at the widest width so far. The figure
moves with the machine's load: the same code beside other jobs took 418 CPU-s.

Where the CPU went before: 4.3 million time points, two thirds of them in setup/hold probes (13.6 runs a
point, each capped at 5 ps over 8 ns) and 12 % each in the pulse-width searches and the arcs (2 ps caps).
Now: setup/hold about 4 probes a point, every transient under truncation-error control, several to a
process (*How the benches run* above). The four cell-corners of `make liberty` run side by side. The long
stages left are the checks of the divider figures (`test_figures`, two thirds of it the curve points) and
their just-past cases, which reuse its simulations where the points are the same, and the Liberty
regeneration and checks.
