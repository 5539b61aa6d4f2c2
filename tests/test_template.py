"""The slice template: one place for its numbers, the README table equal to them, and slices that abut."""
import re

import pytest

from knip import kit, template
from knip.rules import rule


def test_readme_table_equals_the_template():
    readme = (kit.ROOT / "README.md").read_text()
    m = re.search(r"<!-- template-table:[^>]*-->\n(.*?)\n<!-- end template-table -->", readme, re.S)
    assert m, "README has no template table"
    assert m.group(1).strip() == template.readme_table().strip()


def test_height_is_a_multiple_of_the_track_pitch():
    t = template.TEMPLATE
    assert t.track_pitch_um == 0.42 and abs(t.height_um / 0.42 - round(t.height_um / 0.42)) < 1e-9
    assert t.vb_track not in (0, t.height_tracks) and 0 < t.pin_track < t.height_tracks


def test_pin_pad_meets_area_and_via_rules():
    w, h = template.TEMPLATE.pin_pad
    assert w >= rule("M2.a") and w * h >= rule("M2.d") and h >= rule("V2.a") + 2 * rule("V2.c1")


def test_width_off_the_quantum_is_refused():
    with pytest.raises(ValueError, match="not a positive multiple of 0.96"):
        template.slice_frame("bad", 1.0)
