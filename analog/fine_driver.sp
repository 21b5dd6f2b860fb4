* kolmad fine code driver
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt fine_driver f0 f1 f2 f3 f4 f5 c0 c1 c2 c3 c4 c5 vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f

* One inverter a bit at the head of the code channel for the five fine banks. A high code
* bit drives ck low, which adds the varactors' Miller charge, so code 0 is the fastest.
* Five fins a varactor (one for each bank) hold ck still. ck carries the code lines' wire
* of doc/floorplan.md less the five drops that the banks hold (4.9 fF less 0.75 fF).

* bit 0: 1 unit varactor in each of five banks
Nc0n c0 f0 vss vss nmos_lvt l=20n nfin=5
Nc0p c0 f0 vdd vdd pmos_lvt l=20n nfin=5
Cwc0 c0 vss {4.15f*wirescale*cspread}

* bit 1: 2 unit varactors in each of five banks
Nc1n c1 f1 vss vss nmos_lvt l=20n nfin=10
Nc1p c1 f1 vdd vdd pmos_lvt l=20n nfin=10
Cwc1 c1 vss {4.15f*wirescale*cspread}

* bit 2: 4 unit varactors in each of five banks
Nc2n c2 f2 vss vss nmos_lvt l=20n nfin=20
Nc2p c2 f2 vdd vdd pmos_lvt l=20n nfin=20
Cwc2 c2 vss {4.15f*wirescale*cspread}

* bit 3: 8 unit varactors in each of five banks
Nc3n c3 f3 vss vss nmos_lvt l=20n nfin=40
Nc3p c3 f3 vdd vdd pmos_lvt l=20n nfin=40
Cwc3 c3 vss {4.15f*wirescale*cspread}

* bit 4: 16 unit varactors in each of five banks
Nc4n c4 f4 vss vss nmos_lvt l=20n nfin=80
Nc4p c4 f4 vdd vdd pmos_lvt l=20n nfin=80
Cwc4 c4 vss {4.15f*wirescale*cspread}

* bit 5: 32 unit varactors in each of five banks
Nc5n c5 f5 vss vss nmos_lvt l=20n nfin=160
Nc5p c5 f5 vdd vdd pmos_lvt l=20n nfin=160
Cwc5 c5 vss {4.15f*wirescale*cspread}

* device parasitics
Cpgf0 f0 vss {10*cgfin + 2*cgnet}
Cpdc0 c0 vss {10*cdfin + 2*cdnet}
Cpmf0c0 f0 c0 {10*cgdfin}
Cpgf1 f1 vss {20*cgfin + 2*cgnet}
Cpdc1 c1 vss {20*cdfin + 2*cdnet}
Cpmf1c1 f1 c1 {20*cgdfin}
Cpgf2 f2 vss {40*cgfin + 2*cgnet}
Cpdc2 c2 vss {40*cdfin + 2*cdnet}
Cpmf2c2 f2 c2 {40*cgdfin}
Cpgf3 f3 vss {80*cgfin + 2*cgnet}
Cpdc3 c3 vss {80*cdfin + 2*cdnet}
Cpmf3c3 f3 c3 {80*cgdfin}
Cpgf4 f4 vss {160*cgfin + 2*cgnet}
Cpdc4 c4 vss {160*cdfin + 2*cdnet}
Cpmf4c4 f4 c4 {160*cgdfin}
Cpgf5 f5 vss {320*cgfin + 2*cgnet}
Cpdc5 c5 vss {320*cdfin + 2*cdnet}
Cpmf5c5 f5 c5 {320*cgdfin}
.ends fine_driver
