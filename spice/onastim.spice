* ------------------------------------------------------------------------------
* onastim.spice  Onastim stimulator channel, top level
* ------------------------------------------------------------------------------

.subckt onastim VDD VSTIM VSS IREF VCREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ WAKE CATH ANOD SEG0 SEG1 SEG2 SEG3 E1 E2 COMP

* control and code latch
xctrl VDD VSS WAKE CATH ANOD SEG0 SEG1 SEG2 SEG3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ WK WKB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 DB0 DB1 DB2 DB3 DB4 DB5 MDG CP AP ona_ctrl

* bias and DAC
* The DAC units mirror the IREF diode directly, so its VBP pin is the IREF net.
xbias VDD VSS IREF WK WKB VBPC IBN IB0 IB1 IB2 IB3 IBC IBS ona_bias
xdac  VDD VSS IREF VBPC DB0 DB1 DB2 DB3 DB4 DB5 IDAC ona_dac

* sink segments and their op-amps
xcore VDD VSS IDAC IBN IB0 IB1 IB2 IB3 WK WKB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3
+ SINK G0 G1 G2 G3 SHG ona_core

* shield gate one gate voltage above VDD, from VSTIM
xshg VDD VSTIM VSS IBS WKB SHG SHC ona_shg

* compliance flag
xcomp VDD VSS G0 G1 G2 G3 VCREF IBC WK WKB COMP ona_comp

* level shifters, cathodic pair on CP and anodic pair on AP
xls_pc VDD VSTIM VSS CP LSPC GPC   ona_ls
xls_s1 VDD VSTIM VSS CP GS1  LSS1B ona_ls
xls_na VDD VSTIM VSS AP GNA  LSNAB ona_ls
xls_s2 VDD VSTIM VSS AP GS2  LSS2B ona_ls

* clamp gate, on between phases while awake
xls_md VDD VSTIM VSS MDG LSMD GMD ona_ls

* H-bridge and clamp
xbridge VDD VSTIM VSS E1 E2 SINK GPC GNA GS1 GS2 SHC GMD ona_bridge

.ends onastim
