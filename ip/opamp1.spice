.include ratesw.spice
.subckt opamp1 a y vdd vss
.ends
