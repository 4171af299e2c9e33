# The kit's KLayout Python, for the layout scripts that make the kit's PCells

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import pya  # noqa: E402

# The kit's PCell library writes each module, preprocessed, into the temporary
# folder under a fixed name and deletes it after loading, so two layout scripts
# that start at once race on those files. Each process loads it from a folder of
# its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)
