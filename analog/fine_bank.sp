* kolmad fine bank
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt fine_bank node f0 f1 f2 f3 f4 f5 vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
* Bit i is 2^i unit varactor cells, one instance with units=2^i (see nor2_varactor).

* bit 0
* A high code bit drives b low, which adds the varactor's Miller charge, so code 0
* is the fastest. Each driver has one fin per varactor to hold b still.
Nc0n c0 f0 vss vss nmos_lvt l=20n nfin=1
Nc0p c0 f0 vdd vdd pmos_lvt l=20n nfin=1
Cwc0 c0 vss {0.15f*wirescale*cspread}
Xv0 node c0 y0 vdd vss nor2_varactor units=1

* bit 1
Nc1n c1 f1 vss vss nmos_lvt l=20n nfin=2
Nc1p c1 f1 vdd vdd pmos_lvt l=20n nfin=2
Cwc1 c1 vss {0.15f*wirescale*cspread}
Xv1 node c1 y1 vdd vss nor2_varactor units=2

* bit 2
Nc2n c2 f2 vss vss nmos_lvt l=20n nfin=4
Nc2p c2 f2 vdd vdd pmos_lvt l=20n nfin=4
Cwc2 c2 vss {0.15f*wirescale*cspread}
Xv2 node c2 y2 vdd vss nor2_varactor units=4

* bit 3
Nc3n c3 f3 vss vss nmos_lvt l=20n nfin=8
Nc3p c3 f3 vdd vdd pmos_lvt l=20n nfin=8
Cwc3 c3 vss {0.15f*wirescale*cspread}
Xv3 node c3 y3 vdd vss nor2_varactor units=8

* bit 4
Nc4n c4 f4 vss vss nmos_lvt l=20n nfin=16
Nc4p c4 f4 vdd vdd pmos_lvt l=20n nfin=16
Cwc4 c4 vss {0.15f*wirescale*cspread}
Xv4 node c4 y4 vdd vss nor2_varactor units=16

* bit 5
Nc5n c5 f5 vss vss nmos_lvt l=20n nfin=32
Nc5p c5 f5 vdd vdd pmos_lvt l=20n nfin=32
Cwc5 c5 vss {0.15f*wirescale*cspread}
Xv5 node c5 y5 vdd vss nor2_varactor units=32

* device parasitics
Cpgf0 f0 vss {2*cgfin + 2*cgnet}
Cpgf1 f1 vss {4*cgfin + 2*cgnet}
Cpgf2 f2 vss {8*cgfin + 2*cgnet}
Cpgf3 f3 vss {16*cgfin + 2*cgnet}
Cpgf4 f4 vss {32*cgfin + 2*cgnet}
Cpgf5 f5 vss {64*cgfin + 2*cgnet}
Cpdc0 c0 vss {2*cdfin + 2*cdnet}
Cpdc1 c1 vss {4*cdfin + 2*cdnet}
Cpdc2 c2 vss {8*cdfin + 2*cdnet}
Cpdc3 c3 vss {16*cdfin + 2*cdnet}
Cpdc4 c4 vss {32*cdfin + 2*cdnet}
Cpdc5 c5 vss {64*cdfin + 2*cdnet}
Cpmf0c0 f0 c0 {2*cgdfin}
Cpmf1c1 f1 c1 {4*cgdfin}
Cpmf2c2 f2 c2 {8*cgdfin}
Cpmf3c3 f3 c3 {16*cgdfin}
Cpmf4c4 f4 c4 {32*cgdfin}
Cpmf5c5 f5 c5 {64*cgdfin}
.ends fine_bank
