* kolmad fine bank
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt fine_bank node c0 c1 c2 c3 c4 c5 vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
* Bit i is 2^i unit varactor cells, one instance with units=2^i (see nor2_varactor).
* ck comes from fine_driver at the head of the code channel.

* bit 0
Cwc0 c0 vss {0.15f*wirescale*cspread}
Xv0 node c0 y0 vdd vss nor2_varactor units=1

* bit 1
Cwc1 c1 vss {0.15f*wirescale*cspread}
Xv1 node c1 y1 vdd vss nor2_varactor units=2

* bit 2
Cwc2 c2 vss {0.15f*wirescale*cspread}
Xv2 node c2 y2 vdd vss nor2_varactor units=4

* bit 3
Cwc3 c3 vss {0.15f*wirescale*cspread}
Xv3 node c3 y3 vdd vss nor2_varactor units=8

* bit 4
Cwc4 c4 vss {0.15f*wirescale*cspread}
Xv4 node c4 y4 vdd vss nor2_varactor units=16

* bit 5
Cwc5 c5 vss {0.15f*wirescale*cspread}
Xv5 node c5 y5 vdd vss nor2_varactor units=32

.ends fine_bank
