import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from ctdsm_meas.charge import main

sys.exit(main(sys.argv[1:]))
