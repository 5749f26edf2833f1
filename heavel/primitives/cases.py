"""Build layouts of primitives from a case file, for DRC runs and tests.

A case file is YAML. Each top-level key names one top cell; its value holds the
instances, placed on placement_basic by (m, n), and optional routes and vias given
on a named routing grid:

    inverter:
      instances:
        - {template: ptap, params: {columns: 4}, mn: [0, 0]}
        - {template: pmos, params: {nf: 3, w: 800}, mn: [0, 5], transform: MX}
      routes:
        - {grid: routing_12_cmos, mn: [[2, 3], [2, 4]]}
      vias:
        - {grid: routing_12_cmos, mn: [3, 2]}
"""

import argparse
from pathlib import Path

import laygo2.object.database
import yaml

from ..tech import load_grids
from .library import load_templates

PLACEMENT = "placement_basic"
CASE_KEYS = {"instances", "routes", "vias"}
INSTANCE_KEYS = {"template", "params", "mn", "transform"}


class CaseError(ValueError):
    pass


def _grid(grids, name, case):
    if name not in grids.keys():
        raise CaseError(f"case {case}: no grid {name!r}; the grids are {', '.join(grids.keys())}")
    return grids[name]


def _point(value, what):
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) for v in value)):
        raise CaseError(f"{what} must be [m, n] in whole grid steps, not {value!r}")
    return value


def build_case(name, spec, templates, grids):
    if not isinstance(spec, dict) or not spec.get("instances"):
        raise CaseError(f"case {name} has no instances")
    unknown = sorted(set(spec) - CASE_KEYS)
    if unknown:
        raise CaseError(f"case {name}: unknown key {unknown[0]!r}")
    design = laygo2.object.database.Design(name=name, libname="cases")
    placement = _grid(grids, PLACEMENT, name)

    for index, item in enumerate(spec["instances"]):
        what = f"case {name}, instance {index}"
        if not isinstance(item, dict) or "template" not in item:
            raise CaseError(f"{what} names no template")
        unknown = sorted(set(item) - INSTANCE_KEYS)
        if unknown:
            raise CaseError(f"{what}: unknown key {unknown[0]!r}")
        if item["template"] not in templates.keys():
            raise CaseError(f"{what}: no template {item['template']!r}; there are {', '.join(templates.keys())}")
        template = templates[item["template"]]
        instance = template.generate(name=f"I{index}", params=item.get("params"),
                                     transform=item.get("transform", "R0"))
        design.place(instance, placement, _point(item.get("mn"), f"{what} mn"))

    for index, item in enumerate(spec.get("routes", [])):
        grid = _grid(grids, item.get("grid"), name)
        points = [_point(point, f"case {name}, route {index}") for point in item.get("mn", [])]
        if len(points) < 2:
            raise CaseError(f"case {name}, route {index} needs two points or more")
        design.route(grid=grid, mn=points, via_tag=item.get("via_tag"))

    for index, item in enumerate(spec.get("vias", [])):
        grid = _grid(grids, item.get("grid"), name)
        design.via(grid=grid, mn=_point(item.get("mn"), f"case {name}, via {index}"))
    return design


def build(path):
    """A laygo2 Library with one design per case of the file at path."""
    path = Path(path)
    try:
        cases = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise CaseError(f"{path} is not valid YAML: {error}") from error
    if not isinstance(cases, dict) or not cases:
        raise CaseError(f"{path} holds no cases")
    templates = load_templates()
    grids = load_grids(templates)
    library = laygo2.object.database.Library(name="cases")
    for name, spec in cases.items():
        library.append(build_case(str(name), spec, templates, grids))
    return library


def main(argv=None):
    from ..export import write_laygo2

    parser = argparse.ArgumentParser(description="Write the cases of a case file to one GDS, a top cell each.")
    parser.add_argument("cases")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    library = build(args.cases)
    write_laygo2(library, args.gds)
    print("\n".join(library.keys()))


if __name__ == "__main__":
    main()
