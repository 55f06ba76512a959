"""Measurements on ngspice results of the CT delta-sigma modulator benches."""
