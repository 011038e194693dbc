import sys

from cowlregsizer.cli import main

sys.exit(main())
