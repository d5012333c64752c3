"""Input checks of the report scripts: a missing file, key or list stops the script with a message."""

import json
import sys

# set by each script
program = "report"
remedy = "run make lib first"


def fail(message):
    sys.exit(f"{program}: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing; {remedy}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON: {error}")


def need(entry, keys, where):
    if not isinstance(entry, dict):
        fail(f"{where} is not an object")
    missing = [key for key in keys if key not in entry]
    if missing:
        fail(f"{where} has no {', '.join(missing)}")
    for key in keys:
        if isinstance(entry[key], (list, dict)) and not entry[key]:
            fail(f"{where} has an empty {key}")
    return entry
