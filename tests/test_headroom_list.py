"""benches/headroom.sp lists every device of the analog blocks but the named exclusions."""

import subprocess
import sys


def test_headroom_list_matches_the_netlists():
    r = subprocess.run([sys.executable, "scripts/headroom_list.py", "--check"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
