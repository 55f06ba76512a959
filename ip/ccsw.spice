* ELD compensation charge sources, dump and clear switches
.subckt ccsw chp chpb chn chnb dmp dmpb clr clrb ib3 vcm ca1 cb1 da1 db1 ca2 cb2 da2 db2 vdd vss

* Every mirror is built from one unit (4 uA at IB3 = 20 uA) drawn as separate
* instances, so every ratio averages its own mismatch. Each leg has a
* cascode whose gate sits one IR drop (XRN 10 k, XRP 6.1 k) beyond the unit
* gates. That keeps every unit at the same drain voltage, and at ss every device
* still has about 140 mV with a plate at VCM + 0.25 V. In the slow mode the drop
* is four times smaller, which costs up to 3 % on the PMOS side at ff.
* The PMOS units are 8/2 rather than 32/8: the larger ones put about 50 pF on
* pbias, which the reference needs about 2 us to charge after power-up.

* input leg, 5 units, IB3 flows into ib3
XRN ib3 nbias vss sky130_fd_pr__res_high_po w=1 l=29.87
XNC0 nbias ib3 nref0 vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XN00 nref0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN01 nref0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN02 nref0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN03 nref0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN04 nref0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* PMOS reference leg, 10 units each way
* At ratio one its noise reaches the sources once rather than twice, which
* halves this leg's share of the compensation noise for 20 uA more at IB3 = 20 uA.
XNC1 pcasg ib3 nref1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XN10 nref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN11 nref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN12 nref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN13 nref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN14 nref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN15 nref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN16 nref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN17 nref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN18 nref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN19 nref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRP pbias pcasg vss sky130_fd_pr__res_high_po w=1 l=18.78
XPC1 pbias pcasg pref1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP10 pref1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XP11 pref1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XP12 pref1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XP13 pref1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XP14 pref1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XP15 pref1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XP16 pref1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XP17 pref1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XP18 pref1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XP19 pref1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* path 1 source and sink, 10 units each (40 uA)
* The units are 2 % narrower than the reference units. The drawn core put back
* 2 to 6 % more than the lost area on path 1 with equal units, most at ss and at
* small delays.
XPC2 src1 pcasg pcas1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XP20 pcas1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.84 l=2 as=2.2736 ad=2.2736 ps=16.26 pd=16.26
XP21 pcas1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.84 l=2 as=2.2736 ad=2.2736 ps=16.26 pd=16.26
XP22 pcas1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.84 l=2 as=2.2736 ad=2.2736 ps=16.26 pd=16.26
XP23 pcas1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.84 l=2 as=2.2736 ad=2.2736 ps=16.26 pd=16.26
XP24 pcas1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.84 l=2 as=2.2736 ad=2.2736 ps=16.26 pd=16.26
XP25 pcas1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.84 l=2 as=2.2736 ad=2.2736 ps=16.26 pd=16.26
XP26 pcas1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.84 l=2 as=2.2736 ad=2.2736 ps=16.26 pd=16.26
XP27 pcas1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.84 l=2 as=2.2736 ad=2.2736 ps=16.26 pd=16.26
XP28 pcas1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.84 l=2 as=2.2736 ad=2.2736 ps=16.26 pd=16.26
XP29 pcas1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.84 l=2 as=2.2736 ad=2.2736 ps=16.26 pd=16.26
XNC2 snk1 ib3 ncas1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XN20 ncas1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.96 l=8 as=0.5684 ad=0.5684 ps=4.5 pd=4.5
XN21 ncas1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.96 l=8 as=0.5684 ad=0.5684 ps=4.5 pd=4.5
XN22 ncas1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.96 l=8 as=0.5684 ad=0.5684 ps=4.5 pd=4.5
XN23 ncas1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.96 l=8 as=0.5684 ad=0.5684 ps=4.5 pd=4.5
XN24 ncas1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.96 l=8 as=0.5684 ad=0.5684 ps=4.5 pd=4.5
XN25 ncas1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.96 l=8 as=0.5684 ad=0.5684 ps=4.5 pd=4.5
XN26 ncas1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.96 l=8 as=0.5684 ad=0.5684 ps=4.5 pd=4.5
XN27 ncas1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.96 l=8 as=0.5684 ad=0.5684 ps=4.5 pd=4.5
XN28 ncas1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.96 l=8 as=0.5684 ad=0.5684 ps=4.5 pd=4.5
XN29 ncas1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.96 l=8 as=0.5684 ad=0.5684 ps=4.5 pd=4.5

* path 2 source and sink, 2 units each (8 uA)
* The units are 0.75 % wider than the reference units. With equal units path 2
* returned about 1 % less than its lost area at a delay of 0.5 and tt, a
* shortfall that grows with the delay.
XPC3 src2 pcasg pcas2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XP30 pcas2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=2 as=2.3374 ad=2.3374 ps=16.7 pd=16.7
XP31 pcas2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=2 as=2.3374 ad=2.3374 ps=16.7 pd=16.7
XNC3 snk2 ib3 ncas2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XN30 ncas2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2.015 l=8 as=0.5844 ad=0.5844 ps=4.61 pd=4.61
XN31 ncas2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2.015 l=8 as=0.5844 ad=0.5844 ps=4.61 pd=4.61

* local gate drivers
* Every control line gets one inverter, sized to its load, so the relative
* timing set by the control generator survives the very different switch loads.
* The park gates are one gate deep like the inverters, so the park switch of a
* path moves with its steering switches. Path 2 has its own gates further down.
XD1P chp_low chp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD1N chp_low chp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XD2P chp_high chpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD2N chp_high chpb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XD3P chn_low chn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD3N chn_low chn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XD4P chn_high chnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD4N chn_high chnb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XD5P dmp_low dmp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
XD5N dmp_low dmp vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 as=3.016 ad=3.016 ps=21.38 pd=21.38
XD6P dmp_high dmpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
XD6N dmp_high dmpb vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 as=1.508 ad=1.508 ps=11.78 pd=11.78
XD7P clr_low clr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
XD7N clr_low clr vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 as=3.016 ad=3.016 ps=21.38 pd=21.38
XD8P clr_high clrb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
XD8N clr_high clrb vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 as=1.508 ad=1.508 ps=11.78 pd=11.78

* path 1 park gates, PARK_P high and PARK_N low while either window is open
XD9A park_p chpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD9B park_p chnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD9C park_p chpb park_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD9D park_mid chnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD10A park_n_mid chp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD10B park_n chn park_n_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD10C park_n chp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XD10D park_n chn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88

* path 1 steering, CHP sinks from ca1 and sources into cb1
* The PMOS switches are as narrow as the headroom allows. Their channel and
* junctions ride on src1 as the plate moves, and the charge they take never
* reaches C_C, so that loss grows with the loop delay.
XSP1A cb1 chp_low src1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
XSP1B ca1 chn_low src1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
XSN1A ca1 chp_high snk1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSN1B cb1 chn_high snk1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Outside the windows both currents park on vcm. One park switch a side sees
* the same state in either window, so src1 and snk1 carry no idle branch then.
XSP1P vcm park_p src1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSN1P vcm park_n snk1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* path 2 late opening
* Path 2 opens its window one inverter after path 1 and closes it with path 1.
* The inverters carry no MIM, because path 2 needs about 0.8 ns over the DAC
* delay at ss, as path 1 does, and the control generator's window no longer
* runs long there. The PMOS is twice the NMOS so both polarities come out
* together.
XLCHPLP chp_late chpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLCHPLN chp_late chpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XLCHPBLP chpb_late chp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLCHPBLN chpb_late chp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XLCHNLP chn_late chnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLCHNLN chn_late chnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XLCHNBLP chnb_late chn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLCHNBLN chnb_late chn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* path 2 steering gates, NAND for the PMOS and NOR for the NMOS switches
* Their loads are a few fF, so minimum gates keep them fast.
XGCHPLA chp_low2 chp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XGCHPLB chp_low2 chp_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XGCHPLC chp_low2 chp chp_low2_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XGCHPLD chp_low2_mid chp_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XGCHNLA chn_low2 chn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XGCHNLB chn_low2 chn_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XGCHNLC chn_low2 chn chn_low2_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XGCHNLD chn_low2_mid chn_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XGCHPHA chp_high2_mid chpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGCHPHB chp_high2 chpb_late chp_high2_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGCHPHC chp_high2 chpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGCHPHD chp_high2 chpb_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGCHNHA chn_high2_mid chnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGCHNHB chn_high2 chnb_late chn_high2_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGCHNHC chn_high2 chnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGCHNHD chn_high2 chnb_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* path 2 park gates, PARK_P2 high and PARK_N2 low while either steering switch is on
* Each park gate takes the steering gates' own outputs, so a park switch lets go
* one gate delay after its steering switch has closed and never before.
XGPPA park_p2 chp_low2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGPPB park_p2 chn_low2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGPPC park_p2 chp_low2 park_p2_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XGPPD park_p2_mid chn_low2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XGPNA park_n2_mid chp_high2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XGPNB park_n2 chn_high2 park_n2_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XGPNC park_n2 chp_high2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XGPND park_n2 chn_high2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88

* path 2 steering, CHP sinks from ca2 and sources into cb2
XSP2A cb2 chp_low2 src2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 as=0.348 ad=0.348 ps=2.98 pd=2.98
XSP2B ca2 chn_low2 src2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 as=0.348 ad=0.348 ps=2.98 pd=2.98
XSN2A ca2 chp_high2 snk2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSN2B cb2 chn_high2 snk2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* parking on vcm, one switch a side as on path 1
XSP2P vcm park_p2 src2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 as=0.232 ad=0.232 ps=2.18 pd=2.18
XSN2P vcm park_n2 snk2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* path 1 dump, about 200 ohm at ss
* The NMOS matches the PMOS width so that their overlap charge cancels when the
* dump opens. A lone PMOS would kick the floating plates up by about 0.3 V.
XMP1A ca1 dmp_low da1 da1 sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 as=21.75 ad=21.75 ps=150.6 pd=150.6
XMN1A ca1 dmp_high da1 vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 as=21.75 ad=21.75 ps=150.6 pd=150.6
XMP1B cb1 dmp_low db1 db1 sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 as=21.75 ad=21.75 ps=150.6 pd=150.6
XMN1B cb1 dmp_high db1 vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 as=21.75 ad=21.75 ps=150.6 pd=150.6

* path 1 clear to vcm, about 250 ohm at ss
* The clear at the start of a cycle lasts about 1.2 ns at tt, and C_C must
* settle within it.
XCP1A ca1 clr_low vcm vcm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 as=17.4 ad=17.4 ps=120.58 pd=120.58
XCN1A ca1 clr_high vcm vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58
XCP1B cb1 clr_low vcm vcm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 as=17.4 ad=17.4 ps=120.58 pd=120.58
XCN1B cb1 clr_high vcm vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58

* path 2 dump, about 1 k at ss
XMP2A ca2 dmp_low da2 da2 sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMN2A ca2 dmp_high da2 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMP2B cb2 dmp_low db2 db2 sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMN2B cb2 dmp_high db2 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58

* path 2 clear to vcm, about 2.3 k at ss
XCP2A ca2 clr_low vcm vcm sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
XCN2A ca2 clr_high vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XCP2B cb2 clr_low vcm vcm sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
XCN2B cb2 clr_high vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

.ends ccsw
