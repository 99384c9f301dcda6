"""The measurement's known-case inputs, written once a test session by tests/cases/make_known_case.py.

The simulator-format files are generated into a temporary folder rather than
committed, so the tests read exactly what the generator's equations give.
"""

import atexit
import functools
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

GENERATOR = Path(__file__).parent / "cases" / "make_known_case.py"


@functools.lru_cache(maxsize=None)
def folder():
    path = Path(tempfile.mkdtemp(prefix="wadband_known_cases_"))
    atexit.register(shutil.rmtree, path, True)
    subprocess.run([sys.executable, str(GENERATOR), str(path)], check=True)
    return path
