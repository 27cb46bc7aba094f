import os
import shutil
import sys
from pathlib import Path

options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
run = Path(options["run_dir"])
base = f"{Path(options['path']).stem}_{options['topcell']}"
(run / "fake_arguments").write_text("\n".join(sys.argv[1:]) + "\n")

for deck in os.environ.get("FAKE_DECKS", "main sg13g2_maximal").split():
    (run / f"{base}_{deck}.log").write_text(f"KLayout DRC run for {deck} completed in 0.1 seconds\n")
if os.environ.get("FAKE_DATABASE"):
    shutil.copy(os.environ["FAKE_DATABASE"], run / f"{base}_full.lyrdb")
sys.exit(int(os.environ.get("FAKE_CODE", "0")))
