# ------------------------------------------------------------------------------
# __main__.py         command-line entry of the step bench
# ------------------------------------------------------------------------------

import sys

from .bench import main

sys.exit(main())
