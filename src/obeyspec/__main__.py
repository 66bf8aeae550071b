import sys

from obeyspec.cli import main

sys.exit(main())
