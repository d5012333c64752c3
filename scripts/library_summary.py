#!/usr/bin/env python3
"""The closing line of make lib: the library, the cells written and each cell left out with its rule."""

import sys
from pathlib import Path

import report_input
from report_input import library_set, need, read, view_argument

report_input.program = "make lib"


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    view = view_argument(2)
    root = Path(__file__).resolve().parent.parent
    lib = Path("build") / "lib" / library_set(corner, view)
    listed = need(read(root / lib / "left_out.json"), ("library", "written", "left_out"), "left_out.json", may_be_empty=("left_out",))
    written = listed["written"]
    left = [need(item, ("cell", "rule"), "left_out.json entry") for item in listed["left_out"]]
    line = f"make lib: {lib / listed['library']}, {len(written)} cell{'' if len(written) == 1 else 's'} written ({', '.join(written)})"
    if left:
        line += f", {len(left)} left out (" + "; ".join(f"{item['cell']}: {item['rule']}" for item in left) + ")"
    else:
        line += ", none left out"
    print(line)


if __name__ == "__main__":
    main()
