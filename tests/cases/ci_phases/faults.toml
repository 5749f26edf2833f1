[[fault]]
name = "pullup_doubled"
patch = "tests/faults/pullup_doubled.patch"
build = ".venv/bin/python -m heavel.cells.build build"
fails = "spec:wlvm_sf"

[[fault]]
name = "min_update_reversed"
patch = "tests/faults/wlvm_min_reversed.patch"
command = ".venv/bin/python -m pytest -q tests/test_wlvm.py"
says = "per-cell WLVM does not follow the first failing step of each cell"
