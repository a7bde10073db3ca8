"""Entry point for python -m lean_clock."""

import sys

from lean_clock.cli import main

sys.exit(main())
