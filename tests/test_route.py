"""Router on synthetic cells"""

import json
import math
import os
import random
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from gusset import draw, route, tech

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "route")
FAULTS = os.path.join(ROOT, "tests", "faults")
CUTS = tuple(tech.VIAS[metal] for metal in route.LAYERS[:-1])
WIDE_SPACE = {"Metal1": tech.rule("M1.e"), "Metal2": tech.rule("Mn.e"), "Metal3": tech.rule("Mn.e"),
              "Metal4": tech.rule("Mn.e")}
SPACE = {"Metal1": tech.rule("M1.b"), "Metal2": tech.rule("Mn.b"), "Metal3": tech.rule("Mn.b"),
         "Metal4": tech.rule("Mn.b")}


def dbu(value):
    return int(round(value / tech.DBU))


def um(value):
    return value * tech.DBU


def load(name):
    with open(os.path.join(CASES, f"{name}.json")) as handle:
        return json.load(handle)


def build(case):
    """The case's cell: its shapes, its pins drawn on their metals, its jobs and keepouts."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("top")
    children = {}
    for shape in case.get("shapes", []):
        target = top
        if shape.get("cell"):
            if shape["cell"] not in children:
                children[shape["cell"]] = layout.create_cell(shape["cell"])
                top.insert(db.CellInstArray(children[shape["cell"]].cell_index(), db.Trans()))
            target = children[shape["cell"]]
        draw.add(target, f"{shape['layer']}.drawing", db.DBox(*shape["box"]))
    jobs = []
    for job in case["jobs"]:
        pins = [route.Pin(pin["metal"], db.DBox(*pin["box"])) for pin in job["pins"]]
        for pin in pins:
            draw.metal(top, pin.metal, pin.box)
        jobs.append(route.Job(job["name"], job["net"], job["current"], pins))
    keepout = [(entry["layer"], db.DBox(*entry["box"])) for entry in case.get("keepout", [])]
    return layout, top, jobs, keepout


def route_case(case, parts=None):
    layout, top, jobs, keepout = parts or build(case)
    result = route.route(top, jobs, db.DBox(*case["area"]), mirrored=[tuple(pair) for pair in case.get("mirrored", [])],
                         axis_x=case.get("axis_x"), keepout=keepout)
    for name, job in result.jobs.items():
        lengths = ", ".join(f"{metal} {length:.2f} um at {job.widths[metal]:.2f}"
                            for metal, length in job.lengths.items())
        print(f"  {name} ({job.net}): {lengths}; cuts {job.vias}")
    print(f"  routed in {result.seconds * 1e3:.1f} ms")
    return layout, top, jobs, result


def routed(top, layer, job=None):
    """Shapes of the route cell on one layer, of one job or of all."""
    layout = top.layout()
    cell = layout.cell(f"{top.name}_route")
    index = layout.find_layer(*tech.layer(f"{layer}.drawing"))
    region = db.Region()
    if index is not None:
        for shape in cell.shapes(index).each():
            if job is None or shape.property("job") == job:
                region.insert(shape.polygon)
    return region


def random_box(generator, low, high, smallest, largest):
    x, y = generator.uniform(low[0], high[0]), generator.uniform(low[1], high[1])
    width, height = generator.uniform(smallest, largest), generator.uniform(smallest, largest)
    return db.DBox(tech.snap(x), tech.snap(y), tech.snap(x + width), tech.snap(y + height))


def random_case(seed):
    """A random cell for router trials: foreign boxes on Metal1 to Metal3, then two or three
    jobs of two or three pins each on Metal1 to Metal4, every pin well clear of other nets."""
    generator = random.Random(seed)
    placed = []
    shapes, jobs = [], []

    # place foreign boxes apart from each other
    for number in range(generator.randint(0, 4)):
        metal = generator.choice(route.LAYERS[:3])
        box = random_box(generator, (1.0, 1.0), (12.0, 8.0), 0.3, 2.5)
        if any(other.enlarged(0.5, 0.5).overlaps(box) for other_metal, other, _ in placed if other_metal == metal):
            continue
        placed.append((metal, box, f"f{number}"))
        shapes.append({"layer": metal, "box": [box.left, box.bottom, box.right, box.top], "net": f"f{number}"})

    # place pins 0.9 um from other nets on any layer and 0.6 um from their own
    for number in range(generator.randint(2, 3)):
        net, pins = f"n{number}", []
        count = generator.randint(2, 3)
        for _ in range(200):
            if len(pins) == count:
                break
            metal = generator.choice(route.LAYERS)
            box = random_box(generator, (0.8, 0.8), (12.5, 8.5), 0.25, 0.9)
            gaps = [(other, 0.6 if other_net == net else 0.9) for _, other, other_net in placed]
            if any(other.enlarged(gap, gap).overlaps(box) for other, gap in gaps):
                continue
            placed.append((metal, box, net))
            pins.append({"metal": metal, "box": [box.left, box.bottom, box.right, box.top]})
        current = round(generator.uniform(0.0001, 0.0012), 6)
        if len(pins) > 1:
            jobs.append({"name": f"j{number}", "net": net, "current": current, "pins": pins})
    return {"description": f"Generated by random_case({seed}) of the router tests (python3 tests/test_route.py {seed})",
            "area": [0, 0, 14, 10],
            "shapes": shapes, "keepout": [], "jobs": jobs}


def plant(top, case):
    """Apply a case's after_route boxes and remove entries to a routed cell."""
    for entry in case.get("after_route", []):
        draw.add(top, f"{entry['layer']}.drawing", db.DBox(*entry["box"]))
    layout = top.layout()
    cell = layout.cell(f"{top.name}_route")
    for entry in case.get("remove", []):
        cutter = db.Region(db.DBox(*entry["box"]).to_itype(tech.DBU))
        for layer in entry.get("layers", route.LAYERS + CUTS):
            index = layout.find_layer(*tech.layer(f"{layer}.drawing"))
            if index is None:
                continue
            shapes = cell.shapes(index)
            for shape in [shape for shape in shapes.each() if not (db.Region(shape.polygon) & cutter).is_empty()]:
                remainder = db.Region(shape.polygon) - cutter
                prop_id = shape.prop_id
                shapes.erase(shape)
                for polygon in remainder.each():
                    shapes.insert(polygon, prop_id)


# wire width at the narrow limit of Metal2 and Metal4
@pytest.mark.parametrize("level", ["below", "at", "above"])
def test_wire_width_steps_past_narrow_limit(level):
    case = load("wire_width")
    current = case["currents"][level]
    for job in case["jobs"]:
        job["current"] = current
    print(f"wire width {level} the narrow limit, {current * 1e3:.2f} mA")
    layout, top, jobs, result = route_case(case)
    for name, metal in (("m2", "Metal2"), ("m4", "Metal4")):
        limit = tech.WIRE_LIMITS[metal]
        edge = limit.narrow_current / tech.CURRENT_MARGIN * 1e-3
        assert {"below": current < edge, "at": current == pytest.approx(edge), "above": current > edge}[level]
        width = result.jobs[name].widths[metal]
        assert list(result.jobs[name].lengths) == [metal]
        if level == "above":
            assert width > limit.narrow_width
            assert width >= tech.wire_width(metal, current)
        else:
            assert width == pytest.approx(limit.min_width)
        drawn = routed(top, metal, name)
        assert drawn.width_check(dbu(width)).is_empty()
        assert not drawn.width_check(dbu(width) + 5).is_empty()


def test_check_refuses_wire_too_narrow_for_current():
    case = load("wire_width")
    for job in case["jobs"]:
        job["current"] = case["currents"]["above"]
    layout, top, jobs, result = route_case(case)
    jobs[0].current = 2 * jobs[0].current
    with pytest.raises(route.RouteError, match=r"net w2 \(job m2\): Metal2 is 0\.\d+ um wide at \(") as error:
        route.check(top, jobs)
    print(f"  {error.value}")


# via landing at exactly the per-via limit and just past it
@pytest.mark.parametrize("level, cuts", [("at", 3), ("above", 4)])
def test_via_landing_holds_its_cut_count(level, cuts):
    case = load("via_array")
    current = case["currents"][level]
    case["jobs"][0]["current"] = current
    print(f"via landing {level} {cuts} x 0.4 mA / 1.5, {current * 1e3:.2f} mA")
    assert tech.cut_count("Via1", current) == cuts
    layout, top, jobs, result = route_case(case)
    assert result.jobs["tail"].vias == {"Via1": cuts}
    assert routed(top, "Via1").count() == cuts

    copy = layout.dup()
    cell = copy.cell(f"{top.name}_route")
    shapes = cell.shapes(copy.find_layer(*tech.layer("Via1.drawing")))
    shapes.erase(next(iter(shapes.each())))
    message = rf"net tail \(job tail\): the Via1 landing .* holds {cuts - 1} cuts"
    with pytest.raises(route.RouteError, match=message) as error:
        route.check(copy.cell(top.name), jobs)
    print(f"  one cut removed: {error.value}")


# matched jobs
def images(top, job, trans=None):
    found = {}
    for layer in route.LAYERS + CUTS:
        layout = top.layout()
        index = layout.find_layer(*tech.layer(f"{layer}.drawing"))
        cell = layout.cell(f"{top.name}_route")
        shapes = [] if index is None else [shape.polygon for shape in cell.shapes(index).each()
                                            if shape.property("job") == job]
        found[layer] = sorted(str(shape.transformed(trans) if trans else shape) for shape in shapes)
    return found


@pytest.mark.parametrize("currents", [(0.0005, 0.0003), (0.0003, 0.0005)])
def test_mirrored_jobs_are_exact_images(currents):
    case = load("mirrored")
    for job, current in zip(case["jobs"], currents):
        job["current"] = current
    print(f"mirrored pair at {currents[0] * 1e3:.1f} and {currents[1] * 1e3:.1f} mA")
    layout, top, jobs, result = route_case(case)
    flip = db.Trans(db.Trans.M90, 2 * dbu(case["axis_x"]), 0)
    left, right = images(top, "left", flip), images(top, "right")
    assert left == right
    assert sum(len(shapes) for shapes in right.values()) > 0
    for metal, width in result.jobs["left"].widths.items():
        assert width == result.jobs["right"].widths[metal]
        assert width >= tech.wire_width(metal, max(currents))

    # the left job stays clear of the mirror image of the right side's block
    block = db.Region(db.DBox(5.0, 1.5, 7.0, 3.5).to_itype(tech.DBU))
    assert routed(top, "Metal1", "left").separation_check(block, dbu(WIDE_SPACE["Metal1"])).is_empty()
    assert (routed(top, "Metal1", "left") & block).is_empty()


def test_mirrored_pins_must_be_images():
    case = load("mirrored")
    case["jobs"][1]["pins"][0]["box"][0] += 0.05
    with pytest.raises(route.RouteError, match="job right .* job left") as error:
        route_case(case)
    print(f"  {error.value}")


def test_mirrored_pair_needs_axis_on_grid():
    case = load("mirrored")
    case["axis_x"] = 10.0025
    with pytest.raises(route.RouteError, match="axis_x"):
        route_case(case)


# blocked nets
@pytest.mark.parametrize("name, message", [
    ("blocked_wall", r"net vin \(job trapped\): pin on Metal1 .* has no legal grid node"),
    ("blocked_keepout", r"net vref \(job pocket\): no route from pin 1"),
])
def test_blocked_net_is_named(name, message):
    case = load(name)
    parts = build(case)
    with pytest.raises(route.RouteError, match=message) as error:
        route_case(case, parts)
    print(f"  {name}: {error.value}")
    assert parts[1].layout().cell("top_route") is None


# planted faults
def test_fault_case_passes_unpatched():
    case = load("faults")
    assert case["after_route"] == [] and case["remove"] == []
    layout, top, jobs, result = route_case(case)
    plant(top, case)
    route.check(top, jobs)


@pytest.mark.parametrize("patch, message", [
    ("route_short.patch", "short between net a and net b"),
    ("route_open.patch", r"net a: open, pin 1 of job a"),
])
def test_planted_fault_fails_check(tmp_path, patch, message):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH, so the planted faults cannot be applied")
    copy = tmp_path / "faults.json"
    shutil.copy(os.path.join(CASES, "faults.json"), copy)
    subprocess.run(["patch", "-s", str(copy), os.path.join(FAULTS, patch)], check=True)
    case = json.loads(copy.read_text())
    assert case["after_route"] or case["remove"]
    layout, top, jobs, result = route_case(case)
    plant(top, case)
    with pytest.raises(route.RouteError, match=message) as error:
        route.check(top, jobs)
    print(f"  {patch}: {error.value}")


# DRC-style self-check
def net_shapes(case, top, jobs):
    """Shapes per metal and net: the case's own shapes, the pins and the routed shapes."""
    nets = {metal: {} for metal in route.LAYERS}
    for shape in case["shapes"]:
        if shape["layer"] in nets:
            nets[shape["layer"]].setdefault(shape["net"], db.Region()).insert(db.DBox(*shape["box"]).to_itype(tech.DBU))
    for job in jobs:
        for pin in job.pins:
            nets[pin.metal].setdefault(job.net, db.Region()).insert(pin.box.to_itype(tech.DBU))
        for metal in route.LAYERS:
            nets[metal].setdefault(job.net, db.Region()).insert(routed(top, metal, job.name))
    return nets


def assert_drawn_clean(case, top, jobs):
    """Nets apart by the wide space, every routed net at least the minimum width with its pins,
    the routed shapes on the drawing grid and off the keepouts."""
    nets = net_shapes(case, top, jobs)
    routed_nets = {job.net for job in jobs}
    for metal in route.LAYERS:
        space = dbu(WIDE_SPACE[metal])
        names = sorted(nets[metal])
        for number, first in enumerate(names):
            for second in names[number + 1:]:
                assert (nets[metal][first] & nets[metal][second]).is_empty(), (metal, first, second)
                pairs = nets[metal][first].separation_check(nets[metal][second], space)
                assert pairs.is_empty(), (metal, first, second, [str(pair) for pair in pairs.each()])
        for net in sorted(routed_nets & set(names)):
            pairs = nets[metal][net].merged().width_check(dbu(tech.WIRE_LIMITS[metal].min_width))
            assert pairs.is_empty(), (metal, net, [str(pair) for pair in pairs.each()])
        drawn = routed(top, metal)
        assert drawn.grid_check(dbu(tech.rule("grid")), dbu(tech.rule("grid"))).is_empty(), metal
        for entry in case["keepout"]:
            if entry["layer"] in (None, metal):
                area = db.Region(db.DBox(*entry["box"]).to_itype(tech.DBU))
                assert (drawn & area).is_empty() and drawn.separation_check(area, space).is_empty(), (metal, entry)
        print(f"  {metal}: {len(names)} nets apart by {WIDE_SPACE[metal]} um or more")
    return nets


def test_routed_case_keeps_space_and_width():
    case = load("drc")
    layout, top, jobs, result = route_case(case)
    assert_drawn_clean(case, top, jobs)
    assert set(result.jobs) == {"bias", "sig_left", "sig_right", "tap"}


def test_nearest_pin_first_in_either_order():
    shapes = []
    for order in ([0, 1, 2], [0, 2, 1]):
        case = load("drc")
        bias = case["jobs"][0]
        bias["pins"] = [bias["pins"][index] for index in order]
        layout, top, jobs, result = route_case(case)
        shapes.append(images(top, "bias"))
    assert shapes[0] == shapes[1]


# landing on a bus between buses of other nets
@pytest.mark.parametrize("name", ["bus_landing", "bus_landing_vertical"])
def test_hemmed_in_landing_is_reached_by_via_up(name):
    case = load(name)
    current = case["currents"]["at"]
    for job in case["jobs"]:
        job["current"] = current
    print(f"{name} at {current * 1e3:.2f} mA")
    layout, top, jobs, result = route_case(case)
    route.check(top, jobs)
    assert_drawn_clean(case, top, jobs)
    bus = db.Region(db.DBox(*case["shapes"][1]["box"]).to_itype(tech.DBU))
    assert case["shapes"][1]["net"] == jobs[0].net

    # the pad and its cuts lie on the landing
    needed = tech.cut_count("Via3", current)
    for job in jobs:
        landing = db.Region(job.pins[0].box.to_itype(tech.DBU))
        pads = routed(top, "Metal3", job.name).interacting(bus)
        cuts = routed(top, "Via3", job.name).inside(landing)
        assert not pads.is_empty() and (pads - landing).is_empty() and (pads - bus).is_empty()
        assert cuts.count() == needed == 4
        print(f"  {job.name}: pad {pads.bbox()} on the landing, {cuts.count()} Via3 cuts")

    if "mirrored" in case:
        left, right = case["mirrored"][0]
        flip = db.Trans(db.Trans.M90, 2 * dbu(case["axis_x"]), 0)
        assert images(top, left, flip) == images(top, right)


@pytest.mark.parametrize("name, job", [("bus_landing", "ea_left"), ("bus_landing_vertical", "ea_link")])
def test_pad_too_wide_for_landing_is_refused(name, job):
    case = load(name)
    current = case["currents"]["above"]
    for entry in case["jobs"]:
        entry["current"] = current
    parts = build(case)
    print(f"{name} at {current * 1e3:.2f} mA, a Metal4 wire of {tech.wire_width('Metal4', current):.3f} um")
    with pytest.raises(route.RouteError, match=rf"net ea \(job {job}\): pin on Metal3 .* no legal grid node") as error:
        route_case(case, parts)
    print(f"  {error.value}")
    assert parts[1].layout().cell("top_route") is None


# same-net space
def same_net_faults(case, top, jobs):
    """Spaces and notches under M1.b or Mn.b between the pieces of one routed net."""
    nets = net_shapes(case, top, jobs)
    faults = []
    for metal in route.LAYERS:
        space = dbu(SPACE[metal])
        for net in sorted({job.net for job in jobs}):
            merged = nets[metal].get(net, db.Region()).merged()
            for pair in list(merged.space_check(space).each()) + list(merged.notch_check(space).each()):
                faults.append(f"{metal} {net}: {um(pair.distance()):.3f} um at {pair.bbox()}")
    return sorted(set(faults))


def test_trial_case_is_written_by_random_case():
    assert load("trial_614") == random_case(614)


def assert_same_net_space(case):
    layout, top, jobs, result = route_case(case)
    assert_drawn_clean(case, top, jobs)
    faults = same_net_faults(case, top, jobs)
    for fault in faults:
        print(f"  {fault}")
    assert not faults


@pytest.mark.parametrize("name", ["trial_614", "corner_gap"])
def test_same_net_pieces_keep_space(name):
    print(name)
    assert_same_net_space(load(name))


@pytest.mark.parametrize("seed", [296, 503, 732, 946, 1203, 1422])
def test_random_cell_keeps_same_net_space(seed):
    print(f"random cell {seed}")
    assert_same_net_space(random_case(seed))


# missing or garbled input
def change_pin_metal(jobs, metal):
    jobs[0].pins[0].metal = metal


@pytest.mark.parametrize("change, message", [
    (lambda jobs: jobs[0].pins.pop(), "two pins or more"),
    (lambda jobs: change_pin_metal(jobs, "Metal9"), "'Metal9' is not a metal"),
    (lambda jobs: change_pin_metal(jobs, "Metal5"), "'Metal5' is outside Metal1 to Metal4"),
    (lambda jobs: change_pin_metal(jobs, "TopMetal1"), "'TopMetal1' is outside Metal1 to Metal4"),
    (lambda jobs: setattr(jobs[0], "current", -1e-3), "current -0.001"),
    (lambda jobs: setattr(jobs[0], "current", math.nan), "current nan"),
    (lambda jobs: setattr(jobs[0], "current", "1m"), "current '1m'"),
    (lambda jobs: setattr(jobs[0].pins[0], "box", db.DBox(1, 1, 1, 2)), "empty"),
    (lambda jobs: setattr(jobs[1], "name", "a"), "used twice"),
    (lambda jobs: jobs.clear(), "no jobs"),
])
def test_garbled_jobs_are_refused(change, message):
    case = load("faults")
    layout, top, jobs, keepout = build(case)
    change(jobs)
    with pytest.raises(route.RouteError, match=message) as error:
        route.route(top, jobs, db.DBox(*case["area"]))
    print(f"  route: {error.value}")
    with pytest.raises(route.RouteError, match=message):
        route.check(top, jobs)
    assert top.layout().cell("top_route") is None


@pytest.mark.parametrize("options, message", [
    ({"keepout": [("Metal5", db.DBox(0, 0, 1, 1))]}, "keepout layer 'Metal5'"),
    ({"mirrored": [("a", "c")], "axis_x": 6.0}, "does not name two jobs"),
    ({"mirrored": [("a", "b")]}, "axis_x"),
])
def test_garbled_options_are_refused(options, message):
    case = load("faults")
    layout, top, jobs, keepout = build(case)
    with pytest.raises(route.RouteError, match=message):
        route.route(top, jobs, db.DBox(*case["area"]), **options)


def test_check_refuses_route_of_other_jobs():
    layout, top, jobs, result = route_case(load("faults"))
    with pytest.raises(route.RouteError, match="belongs to no job given"):
        route.check(top, jobs[:1])


def dump_case(case):
    """A case as JSON with one line for each shape, keepout and job."""
    lines = []
    for key, value in case.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            items = ",\n".join(f"    {json.dumps(item)}" for item in value)
            lines.append(f"  {json.dumps(key)}: [\n{items}\n  ]")
        else:
            lines.append(f"  {json.dumps(key)}: {json.dumps(value)}")
    return "{\n" + ",\n".join(lines) + "\n}\n"


# write the trial case of a seed
if __name__ == "__main__":
    for seed in sys.argv[1:]:
        path = os.path.join(CASES, f"trial_{seed}.json")
        with open(path, "w") as handle:
            handle.write(dump_case(random_case(int(seed))))
        print(f"wrote {path}")


# cuts of one net from two jobs
def test_two_jobs_on_one_short_pin_keep_the_cut_space():
    layout, top, jobs, result = route_case(load("shared_landing"))
    cuts = routed(top, "Via3").merged()
    assert cuts.count() >= 2 * tech.cut_count("Via3", 0.0006)
    size = dbu(tech.rule("Vn.a"))
    assert all(polygon.is_box() and polygon.bbox().width() == polygon.bbox().height() == size
               for polygon in cuts.each())
    assert cuts.space_check(dbu(tech.rule("Vn.b"))).is_empty()


def test_a_cut_in_place_blocks_a_landing_beside_it():
    case = load("shared_landing")
    case["jobs"] = case["jobs"][:1]
    layout, top, jobs, _ = build(case)
    centre = db.DPoint(6.0, 4.0)
    draw.add(top, "Via3.drawing", db.DBox(centre.x - 0.095, centre.y - 0.095, centre.x + 0.095, centre.y + 0.095))
    draw.metal(top, "Metal4", db.DBox(5.65, 3.65, 6.35, 4.35))
    route_case(case, (layout, top, jobs, []))
    every = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.layer("Via3.drawing")))).merged()
    assert every.count() == 1 + tech.cut_count("Via3", 0.0006)
    assert every.space_check(dbu(tech.rule("Vn.b"))).is_empty()


# short pins keep the layer above free
def test_other_nets_keep_off_the_metal_above_a_short_pin():
    case = load("reserved_pin")
    layout, top, jobs, result = route_case(case)
    above = db.Region(db.DBox(5.65, 4.65, 6.35, 5.35).to_itype(tech.DBU))
    assert (routed(top, "Metal4", "b") & above).is_empty()
    assert (routed(top, "Via3", "a") & above).count() >= 1 or not (routed(top, "Metal3", "a") & above).is_empty()


# wires widened for their resistance
def test_a_widened_job_draws_its_width_and_keeps_its_cuts():
    case = load("via_array")
    case["jobs"][0]["current"] = 0.0001
    layout, top, jobs, _ = build(case)
    jobs[0].width = 1.0
    route_case(case, (layout, top, jobs, []))
    wide = routed(top, "Metal1", "tail") + routed(top, "Metal2", "tail")
    assert any(polygon.bbox().width() >= dbu(1.0) and polygon.bbox().height() >= dbu(1.0) for polygon in wide.each())
    assert routed(top, "Via1", "tail").count() == tech.cut_count("Via1", 0.0001)


@pytest.mark.parametrize("width", [-0.1, float("nan"), "1u"])
def test_a_garbled_width_is_refused(width):
    case = load("via_array")
    layout, top, jobs, _ = build(case)
    jobs[0].width = width
    with pytest.raises(route.RouteError, match="width"):
        route.route(top, jobs, db.DBox(*case["area"]))
