* Control generator for the compensation switches
.subckt clg clk d rst_n chp chpb chn chnb dmp dmpb clr clrb vdd vss

* DAC driver replica
* The window must close at the DAC edge, not at D. This copy of the DAC's gate
* driver at a quarter of its size and load delays D by the same cells, so the
* match holds over corners.
xdr1 d vss vss vdd vdd dr_a sky130_fd_sc_hd__buf_2
xdr2 dr_a vss vss vdd vdd dr_b sky130_fd_sc_hd__inv_2
xdr3 dr_b vss vss vdd vdd dl sky130_fd_sc_hd__inv_4
xdrc dl vss sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1

* decision latches
* QO and TR move one latch delay after a CLK edge, while every gate below takes CLK
* directly, so CLK masks them before they change and no pulse appears at either edge.
xqo dl clk rst_n vss vss vdd vdd qo qob sky130_fd_sc_hd__dlrbn_1
xtb dl qo vss vss vdd vdd tb sky130_fd_sc_hd__xnor2_1
xt tb vss vss vdd vdd t sky130_fd_sc_hd__inv_1
xtr t clk rst_n vss vss vdd vdd tr trb sky130_fd_sc_hd__dlrbp_1

* DMP sees TB two inverters late, so the dump opens after the window has closed
xtblate t vss vss vdd vdd tb_late sky130_fd_sc_hd__inv_1

* gates, one per output pair
xgchp clk tb qob vss vss vdd vdd chp_n sky130_fd_sc_hd__nand3_1
xgchn clk tb qo vss vss vdd vdd chn_n sky130_fd_sc_hd__nand3_1
xgdmp trb clk tb_late vss vss vdd vdd dmp_core sky130_fd_sc_hd__o21ai_2
xgclr tr clk vss vss vdd vdd clr_core sky130_fd_sc_hd__nor2_2

* output pairs
* Each pair splits one gate output into a one-stage and a two-stage path. The one-stage
* path is a nand2 with its inputs tied, whose strong pull-up and weak pull-down cancel
* the rise and fall mismatch of the two-stage path, so both polarities cross within
* about 35 ps at every corner. Sizes follow the switch loads (30, 60 and 40 fF).
xchp1 chp_n chp_n vss vss vdd vdd chp sky130_fd_sc_hd__nand2_2
xchp2 chp_n vss vss vdd vdd chp_mid sky130_fd_sc_hd__inv_2
xchp3 chp_mid vss vss vdd vdd chpb sky130_fd_sc_hd__inv_4

xchn1 chn_n chn_n vss vss vdd vdd chn sky130_fd_sc_hd__nand2_2
xchn2 chn_n vss vss vdd vdd chn_mid sky130_fd_sc_hd__inv_2
xchn3 chn_mid vss vss vdd vdd chnb sky130_fd_sc_hd__inv_4

xdmp1 dmp_core dmp_core vss vss vdd vdd dmpb sky130_fd_sc_hd__nand2_4
xdmp2 dmp_core vss vss vdd vdd dmp_mid sky130_fd_sc_hd__inv_4
xdmp3 dmp_mid vss vss vdd vdd dmp sky130_fd_sc_hd__inv_8

xclr1 clr_core clr_core vss vss vdd vdd clrb sky130_fd_sc_hd__nand2_4
xclr2 clr_core vss vss vdd vdd clr_mid sky130_fd_sc_hd__inv_4
xclr3 clr_mid vss vss vdd vdd clr sky130_fd_sc_hd__inv_4

* wire load estimate
Cw1 qo vss 2f
Cw2 qob vss 2f
Cw3 tb vss 2f
Cw4 t vss 1f
Cw5 tb_late vss 1f
Cw6 tr vss 1f
Cw7 trb vss 1f
Cw8 chp_n vss 1f
Cw9 chn_n vss 1f
Cw10 dmp_core vss 1f
Cw11 clr_core vss 1f
Cw12 chp_mid vss 1f
Cw13 chn_mid vss 1f
Cw14 dmp_mid vss 1f
Cw15 clr_mid vss 1f
.ends clg
