"""Guard-ring continuity of every drawn cell"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gusset import rings  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="*")
    args = parser.parse_args()
    if not args.gds:
        print("ring check: no GDS file given")
        return 1

    failed = 0
    for path in args.gds:
        try:
            results = rings.check_gds(path)
        except rings.RingCheckError as error:
            print(f"FAIL {path}: {error}")
            failed += 1
            continue

        # one line a ring, then each finding
        for result in results:
            for ring in result.rings:
                print(f"  {result.cell}: {ring.kind} ring {ring.box.width():.2f} x {ring.box.height():.2f} um, "
                      f"{ring.contacts} contacts, largest spacing {ring.largest_spacing:.3f} um, "
                      f"{len(ring.devices)} devices inside")
            if not result.rings:
                print(f"  {result.cell}: no ring, {result.devices} kit devices, none that needs one")
            for finding in result.findings:
                print(f"  {finding}")
        findings = sum(len(result.findings) for result in results)
        print(f"{'FAIL' if findings else 'PASS'} {path}: {len(results)} cells, {findings} gaps")
        failed += bool(findings)
    print(f"ring check: {len(args.gds) - failed} of {len(args.gds)} files pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
