* ------------------------------------------------------------------------------
* ona_core.spice  Sink segments with their four op-amps
* ------------------------------------------------------------------------------

.subckt ona_core VDD VSS IDAC IBN IB0 IB1 IB2 IB3 WK WKB EN0 EN1 EN2 EN3
+ ENB0 ENB1 ENB2 ENB3 SINK G0 G1 G2 G3 SHG

* mirror array and cascodes
xsink VDD VSS IDAC IBN WK WKB VREFD D0 D1 D2 D3 G0 G1 G2 G3 SINK SHG ona_sink

* regulation op-amps, segment drain against the reference drain
xota0 VDD VSS D0 VREFD G0 IB0 EN0 ENB0 ona_ota
xota1 VDD VSS D1 VREFD G1 IB1 EN1 ENB1 ona_ota
xota2 VDD VSS D2 VREFD G2 IB2 EN2 ENB2 ona_ota
xota3 VDD VSS D3 VREFD G3 IB3 EN3 ENB3 ona_ota

.ends ona_core
