import sys

from girsa.cli import main

sys.exit(main())
