* kolmad fine bank
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt fine_bank node c0 c1 c2 c3 c4 c5 vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
* Bit i is 2^i unit varactor cells, one instance with units=2^i (see nor2_varactor).
* ck comes from fine_driver at the head of the code channel through a resistor into the
* bank, which lets the bank's own line follow the coupling of its varactors, all on one
* ring node, as a driver of its own did. On the shared, stiff line the fine span at
* band 0 was 2.7% shorter and the overlap at ss with doubled wires 13.85%. Each bit's
* resistor scales inversely with its units, so every line has the same time constant
* (about 6 ps) and the weights stay binary. 1 kohm on every bit made the MSB step 4
* times the mean at ff (doc/failures.md). The kit has no resistor, so these are ideal and
* take the corner's rspread.

* bit 0
Rc0 c0 cb0 {32k*rspread}
Cwc0 cb0 vss {0.15f*wirescale*cspread}
Xv0 node cb0 y0 vdd vss nor2_varactor units=1

* bit 1
Rc1 c1 cb1 {16k*rspread}
Cwc1 cb1 vss {0.15f*wirescale*cspread}
Xv1 node cb1 y1 vdd vss nor2_varactor units=2

* bit 2
Rc2 c2 cb2 {8k*rspread}
Cwc2 cb2 vss {0.15f*wirescale*cspread}
Xv2 node cb2 y2 vdd vss nor2_varactor units=4

* bit 3
Rc3 c3 cb3 {4k*rspread}
Cwc3 cb3 vss {0.15f*wirescale*cspread}
Xv3 node cb3 y3 vdd vss nor2_varactor units=8

* bit 4
Rc4 c4 cb4 {2k*rspread}
Cwc4 cb4 vss {0.15f*wirescale*cspread}
Xv4 node cb4 y4 vdd vss nor2_varactor units=16

* bit 5
Rc5 c5 cb5 {1k*rspread}
Cwc5 cb5 vss {0.15f*wirescale*cspread}
Xv5 node cb5 y5 vdd vss nor2_varactor units=32

.ends fine_bank
