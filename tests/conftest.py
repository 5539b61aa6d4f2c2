import os

import pytest

from knip import kit

os.environ["PDK"] = kit.PDK


@pytest.fixture(scope="module")
def build_dir(request, tmp_path_factory):
    """A fresh folder under build/test/<module> (kept for inspection, never committed)."""
    path = kit.BUILD / "test" / request.module.__name__.rsplit(".", 1)[-1]
    path.mkdir(parents=True, exist_ok=True)
    return path
