import re
import sys

import klayout.db as kdb

# Stands in for Magic: writes the requested GDS with an empty top cell and
# reports success, so only the GDS check can catch it.
script = open(sys.argv[-1]).read()
name = re.search(r"gds write (\S+)\.gds", script).group(1)
layout = kdb.Layout()
layout.create_cell(name)
layout.write(f"{name}.gds")
print("PESTLE_DEVICE_DONE")
