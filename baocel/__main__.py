import sys

from baocel.cli import main

sys.exit(main())
