# ==============================================================================
# npn_paths_fake.py        Stand-in for layout/npn_paths.py in the tests
# ==============================================================================
# usage: python3 tests/cases/npn_paths_fake.py TEXT LAYERS TECH
# Prints TEXT, or writes it to stderr and exits 1 where it begins npn_paths:

import sys

with open(sys.argv[1]) as source:
    text = source.read()
if text.startswith("npn_paths:"):
    sys.stderr.write(text)
    sys.exit(1)
sys.stdout.write(text)
