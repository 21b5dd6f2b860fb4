* kolmad fine bank
.subckt fine_bank node c0 c1 c2 c3 c4 c5 vdd vss
* Bit i is 2^i unit varactor cells, one instance with units=2^i (see nor2_varactor).
* The code lines ck come from fine_driver at the head of the line, which drives
* all five banks.

Xv0 node c0 y0 vdd vss nor2_varactor units=1
Xv1 node c1 y1 vdd vss nor2_varactor units=2
Xv2 node c2 y2 vdd vss nor2_varactor units=4
Xv3 node c3 y3 vdd vss nor2_varactor units=8
Xv4 node c4 y4 vdd vss nor2_varactor units=16
Xv5 node c5 y5 vdd vss nor2_varactor units=32

.ends fine_bank
