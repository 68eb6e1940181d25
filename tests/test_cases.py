import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PATTERNS = ("*.txt", "*.sp")


def test_committed_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, "-B", str(CASES / "make_cases.py"), str(tmp_path)], check=True, timeout=60)
    generated = sorted(path.relative_to(tmp_path) for pattern in PATTERNS for path in tmp_path.rglob(pattern))
    committed = sorted(path.relative_to(CASES) for pattern in PATTERNS for path in CASES.rglob(pattern))
    assert generated == committed
    for relative in generated:
        assert (tmp_path / relative).read_text() == (CASES / relative).read_text(), relative
