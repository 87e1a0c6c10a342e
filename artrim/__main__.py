"""Command line entry."""

import sys

from artrim.cli import main

sys.exit(main())
