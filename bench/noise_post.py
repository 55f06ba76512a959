import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))

from ctdsm_meas.folding import main

sys.exit(main(["--spectra", os.path.join(ROOT, "bench", "change_spectra.txt")] + sys.argv[1:]))
