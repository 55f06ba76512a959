* Quantizer and compensation core
.include strongarm.spice
.include srlatch.spice
.include clg.spice
.include ccsw.spice

.subckt qcore clk inp inn d rst_n ib3 vcm q ca1 cb1 da1 db1 ca2 cb2 da2 db2 vdda vssa vddd vssd
XSA clk inp inn sap san vdda vssa strongarm
XSR san sap q qb vddd vssd srlatch
XCG clk d rst_n chp chpb chn chnb dmp dmpb clr clrb vddd vssd clg
XSW chp chpb chn chnb dmp dmpb clr clrb ib3 vcm ca1 cb1 da1 db1 ca2 cb2 da2 db2 vdda vssa ccsw

.ends qcore
