#!/usr/bin/env python3
"""Rewrites each results file named with its content_sha256 filled in, as opgate writes it. The
tests use it on hand-made inputs and on inputs they have edited on purpose."""

import hashlib
import json
import sys

ZEROS = "0" * 64

for name in sys.argv[1:]:
    with open(name) as source:
        content = json.load(source)
    content["content_sha256"] = ZEROS
    text = json.dumps(content, indent=1) + "\n"
    digest = hashlib.sha256(text.encode()).hexdigest()
    with open(name, "w") as out:
        out.write(text.replace(f'"content_sha256": "{ZEROS}"', f'"content_sha256": "{digest}"'))
