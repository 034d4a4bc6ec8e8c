import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import os  # noqa: E402
import subprocess  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def run_post_script(script, folder):
    """Run one of measure/'s post scripts on a run folder, as signoff does."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "measure" / script)],
                          env=environment, capture_output=True, text=True, check=False)
