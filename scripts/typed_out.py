"""Writing or checking the files that a script types out."""

import argparse
import difflib
import sys
from pathlib import Path


def main(description, files, script):
    """files(folder) gives {file name: text}. With --check nothing is written, and a stale file fails."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--check", action="store_true", help="compare with the files in the folder and write nothing")
    args = parser.parse_args()
    stale = []
    for name, text in files(args.folder).items():
        path = args.folder / name
        if not args.check:
            path.write_text(text)
        elif not path.exists() or path.read_text() != text:
            old = path.read_text().splitlines() if path.exists() else []
            sys.stdout.writelines(line + "\n" for line in difflib.unified_diff(old, text.splitlines(), str(path), "typed out", lineterm="", n=0))
            stale.append(name)
    if stale:
        sys.exit(f"out of date in {args.folder}: {', '.join(stale)}; run {script} {args.folder}")
