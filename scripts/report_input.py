"""Input checks of the report scripts: a missing, edited or cut file, key or list stops the script with a message."""

import hashlib
import json
import re
import sys

# set by each script
program = "report"
command = "make lib"

# A results file holds the SHA-256 of its own bytes, taken with these 64 digits written as zeros.
CHECKSUM = re.compile(rb'"content_sha256"\s*:\s*"([0-9a-f]{64})"')


def fail(message):
    sys.exit(f"{program}: {message}")


def problem_of(data):
    found = CHECKSUM.search(data) if data.count(b'"content_sha256"') == 1 else None
    if found:
        zeroed = data[:found.start(1)] + b"0" * 64 + data[found.end(1):]
        if hashlib.sha256(zeroed).hexdigest().encode() != found.group(1):
            return "fails its checksum (edited or cut short)"
    try:
        content = json.loads(data)
    except ValueError:
        return "is cut short or is not JSON"
    if not isinstance(content, dict):
        return "is not a JSON object"
    if not found:
        return "has no content_sha256 (written by hand or by an older opgate)"
    return None


def read(path):
    """The object of a results file without its checksum. A refused file is moved to NAME.refused,
    so that make sees it missing and makes it again."""
    if not path.is_file():
        fail(f"{path} is missing; run {command} first")
    data = path.read_bytes()
    problem = problem_of(data)
    if problem:
        refused = path.with_name(path.name + ".refused")
        try:
            path.replace(refused)
            where = f"It was moved to {refused.name}; run {command} to make it again"
        except OSError as error:
            where = f"It could not be moved aside ({error.strerror}); remove it and run {command} to make it again"
        fail(f"refused results {path}: it {problem}. {where}")
    content = json.loads(data)
    del content["content_sha256"]
    return content


def need(entry, keys, where, may_be_empty=()):
    if not isinstance(entry, dict):
        fail(f"{where} is not an object")
    missing = [key for key in keys if key not in entry]
    if missing:
        fail(f"{where} has no {', '.join(missing)}")
    for key in keys:
        if isinstance(entry[key], (list, dict)) and not entry[key] and key not in may_be_empty:
            fail(f"{where} has an empty {key}")
    return entry


def need_list(value, where):
    if not isinstance(value, list) or not value:
        fail(f"{where} is empty or not a list")
    return value


def need_numbers(entry, keys, where):
    for key in keys:
        if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
            fail(f"{where} has a {key} that is not a number")
    return entry


def need_failed(data, entries, where, noun):
    """The results' failed list must be strings, one for each entry marked failed."""
    listed = data["failed"]
    if not isinstance(listed, list) or any(not isinstance(text, str) for text in listed):
        fail(f"{where} failed is not a list of strings")
    marked = sum(1 for entry in entries if "failed" in entry)
    if marked != len(listed):
        fail(f"{where} failed does not match the {noun}: {len(listed)} listed, {marked} marked failed")
    return listed


VIEWS = ("plain", "extracted")


def kit_pin_values(text, path, kit_cell, pins, attribute):
    """Each pin's attribute of a kit cell, in farads, from the Liberty text"""
    unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*"(pf|ff)"', text, re.IGNORECASE)
    if not unit:
        fail(f"{path} has no capacitive_load_unit in pf or ff")
    farads = float(unit.group(1)) * (1e-12 if unit.group(2).lower() == "pf" else 1e-15)
    start = re.search(rf'\bcell \("{re.escape(kit_cell)}"\)', text)
    if not start:
        fail(f"{path} has no cell {kit_cell}")
    end = re.compile(r'\bcell \("').search(text, start.end())
    group = text[start.end():end.start() if end else len(text)]
    found = {}
    for pin in pins:
        at = re.search(rf'\bpin \("{re.escape(pin)}"\)', group)
        value = None
        if at:
            following = re.compile(r'\bpin \("').search(group, at.end())
            value = re.search(rf"\n\s*{attribute}\s*:\s*([\d.eE+-]+)", group[at.end():following.start() if following else len(group)])
        if not value:
            fail(f"{path} gives {kit_cell} pin {pin} no {attribute}")
        found[pin] = float(value.group(1)) * farads
    return found


def view_argument(position):
    """The netlist view given at argv[position], plain when it is not given."""
    global command
    view = sys.argv[position] if len(sys.argv) > position else "plain"
    if view not in VIEWS:
        fail(f"view {view} is not a netlist view ({' or '.join(VIEWS)})")
    if view != "plain":
        command += f" VIEW={view}"
    return view


def library_set(corner, view):
    """The folder and name of a library set: tt for the plain view, tt_extracted for the extracted one."""
    return corner if view == "plain" else f"{corner}_{view}"


def netlists_of(view):
    return "the kit's SPICE netlists" if view == "plain" else "our own C-only extraction of the kit's layout"


SCOPES = ("ci", "release")


def bench_scope(data, where):
    """The scope that a bench file records, ci or release"""
    need(data, ("scope",), where)
    if data["scope"] not in SCOPES:
        fail(f"{where} has a scope {data['scope']!r} that is neither ci nor release")
    return data["scope"]


def report_folder(root, scope=None):
    """Where a report and its plot go. The committed reports/ holds the release scope and the reports of a bench with
    one scope (scope None); a CI-scope report goes to build/reports/, so it never replaces a committed one."""
    if scope is None or scope == "release":
        folder = root / "reports"
    elif scope == "ci":
        folder = root / "build" / "reports"
    else:
        fail(f"scope {scope!r} is neither ci nor release")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def written(root, out, scope=None):
    """The line on stdout that names a written report or plot"""
    note = ", from a CI-scope bench; reports/ holds the release scope" if scope == "ci" else ""
    print(f"{program}: wrote {out.relative_to(root)}{note}")


def write_report(root, name, lines, scope=None):
    """NAME in the report folder of the scope, from the lines"""
    out = report_folder(root, scope) / name
    out.write_text("\n".join(lines))
    written(root, out, scope)
    return out
