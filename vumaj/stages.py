# Test stages for make test

import json
import re
import subprocess
import sys
import time
from pathlib import Path

from vumaj import cells

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/vumaj.toml"
REPORT = ROOT / "build" / "signoff" / "vumaj" / "report.json"


def run(command):
    """Run a command from the repository root, echoing its output, and return its status and text."""
    print(f"  $ {' '.join(command)}", flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print(f"  {line}", end="", flush=True)
        lines.append(line)
    return process.wait(), "".join(lines)


def project_tests():
    start = time.monotonic()
    status, output = run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"])
    counts = dict((word, int(number)) for number, word in re.findall(r"(\d+) (passed|failed|errors?|skipped)", output))
    total = sum(counts.values())
    summary = ", ".join(f"{number} {word}" for word, number in counts.items()) or "no summary"
    print(f"stage tests: {total} tests ({summary}), {time.monotonic() - start:.1f} s", flush=True)
    if status != 0 or not counts or counts.get("passed", 0) == 0:
        print("stage tests: FAILED", flush=True)
        return False
    return True


def signoff():
    start = time.monotonic()
    library = cells.library()
    status, output = run(["signoff", "run", CONFIG])
    last = output.strip().splitlines()[-1] if output.strip() else ""
    checks = "unknown"
    try:
        report = json.loads(REPORT.read_text())
        checks = len(report["checks"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"  cannot read {REPORT.relative_to(ROOT)}: {error}", flush=True)
        status = status or 1
    print(f"stage signoff: {len(library)} cells, {checks} checks, {time.monotonic() - start:.1f} s, {last}",
          flush=True)
    return status == 0 and (last.startswith("SIGNOFF PASS") or last.startswith("SIGNOFF OPEN"))


def main():
    passed = project_tests()
    passed = signoff() and passed
    print("make test: PASS" if passed else "make test: FAIL", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
