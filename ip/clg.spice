* Control generator for the compensation switches
.subckt clg clk d rst_n chp chpb chn chnb dmp dmpb clr clrb vdd vss

* DAC driver replica
* The window must close at the DAC edge, not at D. This copy of the DAC's gate
* driver at a quarter of its size and load delays D by the same cells, so the
* match holds over corners.
xdr1 d vss vss vdd vdd dr_a sky130_fd_sc_hd__buf_2
xdr2 dr_a vss vss vdd vdd dr_b sky130_fd_sc_hd__inv_2
xdr3 dr_b vss vss vdd vdd dl sky130_fd_sc_hd__inv_4
xdrc dl vss sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65

* window delay
* The window and everything it decides run on CLK and the replica output, each
* delayed by a chain of loaded inverters. That frees the start of every cycle
* for a short clear of C_C, which removes what the last dump left on it. The two
* chains are twins with the same cells and tap loads, interleaved in the drawn
* core, so an offset between them no longer grows fourfold at ss.
xkd1 clk vss vss vdd vdd ck_a sky130_fd_sc_hd__inv_1
xkd2 ck_a vss vss vdd vdd ck_b sky130_fd_sc_hd__inv_1
xkd3 ck_b vss vss vdd vdd ck_c sky130_fd_sc_hd__inv_1
xkd4 ck_c vss vss vdd vdd ck_d sky130_fd_sc_hd__inv_1
xkd5 ck_d vss vss vdd vdd ck_e sky130_fd_sc_hd__inv_1
xkd6 ck_e vss vss vdd vdd ck_f sky130_fd_sc_hd__inv_1
xkd7 ck_f vss vss vdd vdd clkdb sky130_fd_sc_hd__inv_1
xkd8 clkdb vss vss vdd vdd clkd sky130_fd_sc_hd__inv_2
* Each MIM is what the stage needs less the wiring of the drawn core, most of
* all on the taps ck_b and ck_c, which run to the clear gates. At the full
* sizes both chains took about 4.7 ns at ss and the dump lost its last 3 ns.
xkc1 ck_a vss sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
xkc2 ck_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xkc3 ck_c vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xkc4 ck_d vss sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55

xdd1 dl vss vss vdd vdd dl_a sky130_fd_sc_hd__inv_1
xdd2 dl_a vss vss vdd vdd dl_b sky130_fd_sc_hd__inv_1
xdd3 dl_b vss vss vdd vdd dl_c sky130_fd_sc_hd__inv_1
xdd4 dl_c vss vss vdd vdd dl_d sky130_fd_sc_hd__inv_1
xdd5 dl_d vss vss vdd vdd dl_e sky130_fd_sc_hd__inv_1
xdd6 dl_e vss vss vdd vdd dl_f sky130_fd_sc_hd__inv_1
xdd7 dl_f vss vss vdd vdd dlb sky130_fd_sc_hd__inv_1
xdd8 dlb vss vss vdd vdd dld sky130_fd_sc_hd__inv_2
* Two taps carry slightly larger MIMs than the clock chain, about 0.08 ns at tt
* and 0.18 ns at ss. The window then returns the switching loss at small delays
* without running short at half a period at ss, where the dump has the least time.
xdc1 dl_a vss sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
xdc2 dl_b vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xdc3 dl_c vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xdc4 dl_d vss sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55

* clear gate stand-ins on dl_b and dl_c
* Each is the same cell on the same pin as the clock tap's own load, switching
* as that gate does, so both taps see equal input and Miller capacitance.
xddl1 dl_b vss vss vss vdd vss vss vdd vdd dl_load1 sky130_fd_sc_hd__o41ai_1
xddl2 vdd dl_c vdd vss vss vdd vdd dl_load2 sky130_fd_sc_hd__nand3_1

* decision latches
* QO and TR move one latch delay after a CLKD edge, while every window gate takes
* CLKD directly, so CLKD masks them before they change and no pulse appears at
* either edge.
xqo dld clkd rst_n vss vss vdd vdd qo qob sky130_fd_sc_hd__dlrbn_1
* TB and T reach every window gate through the drawn wiring, so they take the
* next cell size up
xtb dld qo vss vss vdd vdd tb sky130_fd_sc_hd__xnor2_2
xt tb vss vss vdd vdd t sky130_fd_sc_hd__inv_2
xtr t clkd rst_n vss vss vdd vdd tr trb sky130_fd_sc_hd__dlrbp_1

* DMP sees TB two inverters late, so the dump opens after the window has closed
xtblate t vss vss vdd vdd tb_late sky130_fd_sc_hd__inv_1

* gates, one per output pair
* The dump ends at CLK. Every clear ends when CK_C falls, a loaded stage and four
* gates ahead of CLKD, so CLR is off before the window opens. The clear of a cycle
* without a change waits for CLKD to fall, because at a delay near 0.6 of a period
* T can rise after CLK falls. T in the clear keeps CLR low whenever D disagrees
* with QO, which also holds it off during reset with D high, where DMP is on.
xgchp clkd tb qob vss vss vdd vdd chp_n sky130_fd_sc_hd__nand3_1
xgchn clkd tb qo vss vss vdd vdd chn_n sky130_fd_sc_hd__nand3_1
xgdmp trb clk tb_late vss vss vdd vdd dmp_core sky130_fd_sc_hd__o21ai_1
xgpls clk ck_c tb vss vss vdd vdd pulse_n sky130_fd_sc_hd__nand3_1
xgclr ck_b clkd tr t pulse_n vss vss vdd vdd clr_core sky130_fd_sc_hd__o41ai_1

* output pairs
* Each pair splits one gate output into a one-stage and a two-stage path. The one-stage
* path is a nand2 with its inputs tied, whose strong pull-up and weak pull-down cancel
* the rise and fall mismatch of the two-stage path, so both polarities cross together.
xchp1 chp_n chp_n vss vss vdd vdd chp sky130_fd_sc_hd__nand2_1
xchp2 chp_n vss vss vdd vdd chp_mid sky130_fd_sc_hd__inv_1
xchp3 chp_mid vss vss vdd vdd chpb sky130_fd_sc_hd__inv_2

xchn1 chn_n chn_n vss vss vdd vdd chn sky130_fd_sc_hd__nand2_1
xchn2 chn_n vss vss vdd vdd chn_mid sky130_fd_sc_hd__inv_1
xchn3 chn_mid vss vss vdd vdd chnb sky130_fd_sc_hd__inv_2

xdmp1 dmp_core dmp_core vss vss vdd vdd dmpb sky130_fd_sc_hd__nand2_2
xdmp2 dmp_core vss vss vdd vdd dmp_mid sky130_fd_sc_hd__inv_2
xdmp3 dmp_mid vss vss vdd vdd dmp sky130_fd_sc_hd__inv_4

xclr1 clr_core clr_core vss vss vdd vdd clrb sky130_fd_sc_hd__nand2_2
xclr2 clr_core vss vss vdd vdd clr_mid sky130_fd_sc_hd__inv_2
xclr3 clr_mid vss vss vdd vdd clr sky130_fd_sc_hd__inv_4

.ends clg
