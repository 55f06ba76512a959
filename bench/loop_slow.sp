Whole modulator, slow mode, 0.25 FS DC, delay 0.5 period, 256 cycles after 32
.param fclk=8e6 rate=0 ib=5u rbl=306.7 vin=0.25 eld=0.5 ncyc=297 nmeas=41 nramp=6 nreset=8.8 steps=25 nstart=0
.include ../ip/ctdsm.spice
.include common.inc
.include loop.inc
.control
set dacedge = xdut.xdac.dac_gate_p
set trim_trtol = 20
set measure_trtol = 10
set trimfrom1 = 11
set trimstop1 = 16
set trimfrom2 = 17
set trimstop2 = 23
set trimfrom3 = 24
set trimstop3 = 30
.endc
.include trim.inc
.include loop_meas.inc
.end
