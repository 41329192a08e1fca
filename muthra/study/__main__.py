# ------------------------------------------------------------------------------
# muthra/study/__main__.py   python -m muthra.study
# ------------------------------------------------------------------------------

import sys

from muthra.study.run import main

sys.exit(main())
