"""ngspice settings shared by the command benches."""

import re

# ngspice settings of the sign-off runs, so that a command bench's decks give the same figures as a plain bench
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Log lines that void a run: ngspice errors, and an operating point that fell back to a transient
VOIDING = re.compile(r"error|fatal|aborted|transient op|no such|singular", re.IGNORECASE)
