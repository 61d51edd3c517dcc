"""The tests' view of the one list of unmet figures (spec/unmet.toml, signlatchport/unmet.py)."""
from signlatchport.unmet import check  # noqa: F401  (check(failures, kinds, view, block))
