"""Entry point of the characteriser"""

import sys

from reaxt.characterise import run

sys.exit(run.main())
