# ============================================================================
# test_layout.py : implants of the drawn cells
# ============================================================================
# The kit's KLayout deck has no rule that every diffusion and tap lies under
# nsdm or psdm, so this checks it of the cells that layout/draw.py draws,
# together with the merge of implants that draw.py makes.

import importlib.util
from pathlib import Path

import gdstk
import pytest

DRAW = Path(__file__).resolve().parent.parent / "layout" / "draw.py"


def load_draw():
    spec = importlib.util.spec_from_file_location("draw", DRAW)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


draw = load_draw()
BLOCKS = {
    "det1": lambda: draw.det1(*draw.TRIP_DET1),
    "det4": lambda: draw.det4(*draw.TRIP_DET4),
    "vcdl": draw.vcdl,
}


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def block(request):
    return BLOCKS[request.param]()


def shapes(block, *layers):
    wanted = {draw.LAYERS[layer] for layer in layers}
    return [polygon for polygon in block.cell.polygons if (polygon.layer, polygon.datatype) in wanted]


def bare_area(inner, outer):
    return sum(polygon.area() for polygon in gdstk.boolean(inner, outer, "not"))


def test_diffusion_and_tap_under_an_implant(block):
    assert bare_area(shapes(block, "diff", "tap"), shapes(block, "nsdm", "psdm")) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("layer", ["nsdm", "psdm", "hvntm"])
def test_merged_implant_keeps_every_box(block, layer):
    boxes = [gdstk.rectangle(box[:2], box[2:]) for box in block.implants[layer]]
    assert bare_area(boxes, shapes(block, layer)) == pytest.approx(0, abs=1e-6)
