import sys

from .post import main

sys.exit(main())
