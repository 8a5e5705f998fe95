# ------------------------------------------------------------------------------
# __main__.py         command-line entry of the return search
# ------------------------------------------------------------------------------

import sys

from .bench import main

sys.exit(main())
