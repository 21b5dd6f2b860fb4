* kolmad band code driver
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt band_driver b0 b1 b2 b3 b4 b5 b6 g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f

* One driver a bit at the head of the code channel holds the transmission gates of that bit
* in all five band banks. Each inverter has five times the fins of the set every bank had,
* so each gate sees the same drive. gk and hk carry the code lines' wire of doc/floorplan.md
* less the five drops that the banks hold (8.2 and 10.8 fF less 0.75 fF).

* bit 0: 3-fin gates in five banks
Nb0n bn0 b0 vss vss nmos_lvt l=20n nfin=5
Nb0p bn0 b0 vdd vdd pmos_lvt l=20n nfin=5
Ng0n g0 bn0 vss vss nmos_lvt l=20n nfin=5
Ng0p g0 bn0 vdd vdd pmos_lvt l=20n nfin=5
Nh0n h0 g0 vss vss nmos_lvt l=20n nfin=5
Nh0p h0 g0 vdd vdd pmos_lvt l=20n nfin=5
Cwb0 bn0 vss {0.15f*wirescale*cspread}
Cwg0 g0 vss {7.45f*wirescale*cspread}
Cwh0 h0 vss {7.45f*wirescale*cspread}

* bit 1: 6-fin gates in five banks
Nb1n bn1 b1 vss vss nmos_lvt l=20n nfin=5
Nb1p bn1 b1 vdd vdd pmos_lvt l=20n nfin=5
Ng1n g1 bn1 vss vss nmos_lvt l=20n nfin=5
Ng1p g1 bn1 vdd vdd pmos_lvt l=20n nfin=5
Nh1n h1 g1 vss vss nmos_lvt l=20n nfin=5
Nh1p h1 g1 vdd vdd pmos_lvt l=20n nfin=5
Cwb1 bn1 vss {0.15f*wirescale*cspread}
Cwg1 g1 vss {7.45f*wirescale*cspread}
Cwh1 h1 vss {7.45f*wirescale*cspread}

* bit 2: 12-fin gates in five banks
Nb2n bn2 b2 vss vss nmos_lvt l=20n nfin=5
Nb2p bn2 b2 vdd vdd pmos_lvt l=20n nfin=5
Ng2n g2 bn2 vss vss nmos_lvt l=20n nfin=10
Ng2p g2 bn2 vdd vdd pmos_lvt l=20n nfin=10
Nh2n h2 g2 vss vss nmos_lvt l=20n nfin=10
Nh2p h2 g2 vdd vdd pmos_lvt l=20n nfin=10
Cwb2 bn2 vss {0.15f*wirescale*cspread}
Cwg2 g2 vss {7.45f*wirescale*cspread}
Cwh2 h2 vss {7.45f*wirescale*cspread}

* bit 3: 24-fin gates in five banks
Nb3n bn3 b3 vss vss nmos_lvt l=20n nfin=5
Nb3p bn3 b3 vdd vdd pmos_lvt l=20n nfin=5
Ng3n g3 bn3 vss vss nmos_lvt l=20n nfin=20
Ng3p g3 bn3 vdd vdd pmos_lvt l=20n nfin=20
Nh3n h3 g3 vss vss nmos_lvt l=20n nfin=20
Nh3p h3 g3 vdd vdd pmos_lvt l=20n nfin=20
Cwb3 bn3 vss {0.15f*wirescale*cspread}
Cwg3 g3 vss {7.45f*wirescale*cspread}
Cwh3 h3 vss {7.45f*wirescale*cspread}

* bit 4: 48-fin gates in five banks
Nb4n bn4 b4 vss vss nmos_lvt l=20n nfin=10
Nb4p bn4 b4 vdd vdd pmos_lvt l=20n nfin=10
Ng4n g4 bn4 vss vss nmos_lvt l=20n nfin=40
Ng4p g4 bn4 vdd vdd pmos_lvt l=20n nfin=40
Nh4n h4 g4 vss vss nmos_lvt l=20n nfin=40
Nh4p h4 g4 vdd vdd pmos_lvt l=20n nfin=40
Cwb4 bn4 vss {0.15f*wirescale*cspread}
Cwg4 g4 vss {7.45f*wirescale*cspread}
Cwh4 h4 vss {7.45f*wirescale*cspread}

* bit 5: 96-fin gates in five banks
Nb5n bn5 b5 vss vss nmos_lvt l=20n nfin=20
Nb5p bn5 b5 vdd vdd pmos_lvt l=20n nfin=20
Ng5n g5 bn5 vss vss nmos_lvt l=20n nfin=80
Ng5p g5 bn5 vdd vdd pmos_lvt l=20n nfin=80
Nh5n h5 g5 vss vss nmos_lvt l=20n nfin=80
Nh5p h5 g5 vdd vdd pmos_lvt l=20n nfin=80
Cwb5 bn5 vss {0.15f*wirescale*cspread}
Cwg5 g5 vss {7.45f*wirescale*cspread}
Cwh5 h5 vss {7.45f*wirescale*cspread}

* bit 6: 192-fin gates in five banks
Nb6n bn6 b6 vss vss nmos_lvt l=20n nfin=40
Nb6p bn6 b6 vdd vdd pmos_lvt l=20n nfin=40
Ng6n g6 bn6 vss vss nmos_lvt l=20n nfin=160
Ng6p g6 bn6 vdd vdd pmos_lvt l=20n nfin=160
Nh6n h6 g6 vss vss nmos_lvt l=20n nfin=160
Nh6p h6 g6 vdd vdd pmos_lvt l=20n nfin=160
Cwb6 bn6 vss {0.15f*wirescale*cspread}
Cwg6 g6 vss {10.05f*wirescale*cspread}
Cwh6 h6 vss {10.05f*wirescale*cspread}

* device parasitics
Cpgb0 b0 vss {10*cgfin + 2*cgnet}
Cpgbn0 bn0 vss {10*cgfin + 2*cgnet}
Cpgg0 g0 vss {10*cgfin + 2*cgnet}
Cpdbn0 bn0 vss {10*cdfin + 2*cdnet}
Cpdg0 g0 vss {10*cdfin + 2*cdnet}
Cpdh0 h0 vss {10*cdfin + 2*cdnet}
Cpmb0bn0 b0 bn0 {10*cgdfin}
Cpmbn0g0 bn0 g0 {10*cgdfin}
Cpmg0h0 g0 h0 {10*cgdfin}
Cpgb1 b1 vss {10*cgfin + 2*cgnet}
Cpgbn1 bn1 vss {10*cgfin + 2*cgnet}
Cpgg1 g1 vss {10*cgfin + 2*cgnet}
Cpdbn1 bn1 vss {10*cdfin + 2*cdnet}
Cpdg1 g1 vss {10*cdfin + 2*cdnet}
Cpdh1 h1 vss {10*cdfin + 2*cdnet}
Cpmb1bn1 b1 bn1 {10*cgdfin}
Cpmbn1g1 bn1 g1 {10*cgdfin}
Cpmg1h1 g1 h1 {10*cgdfin}
Cpgb2 b2 vss {10*cgfin + 2*cgnet}
Cpgbn2 bn2 vss {20*cgfin + 2*cgnet}
Cpgg2 g2 vss {20*cgfin + 2*cgnet}
Cpdbn2 bn2 vss {10*cdfin + 2*cdnet}
Cpdg2 g2 vss {20*cdfin + 2*cdnet}
Cpdh2 h2 vss {20*cdfin + 2*cdnet}
Cpmb2bn2 b2 bn2 {10*cgdfin}
Cpmbn2g2 bn2 g2 {20*cgdfin}
Cpmg2h2 g2 h2 {20*cgdfin}
Cpgb3 b3 vss {10*cgfin + 2*cgnet}
Cpgbn3 bn3 vss {40*cgfin + 2*cgnet}
Cpgg3 g3 vss {40*cgfin + 2*cgnet}
Cpdbn3 bn3 vss {10*cdfin + 2*cdnet}
Cpdg3 g3 vss {40*cdfin + 2*cdnet}
Cpdh3 h3 vss {40*cdfin + 2*cdnet}
Cpmb3bn3 b3 bn3 {10*cgdfin}
Cpmbn3g3 bn3 g3 {40*cgdfin}
Cpmg3h3 g3 h3 {40*cgdfin}
Cpgb4 b4 vss {20*cgfin + 2*cgnet}
Cpgbn4 bn4 vss {80*cgfin + 2*cgnet}
Cpgg4 g4 vss {80*cgfin + 2*cgnet}
Cpdbn4 bn4 vss {20*cdfin + 2*cdnet}
Cpdg4 g4 vss {80*cdfin + 2*cdnet}
Cpdh4 h4 vss {80*cdfin + 2*cdnet}
Cpmb4bn4 b4 bn4 {20*cgdfin}
Cpmbn4g4 bn4 g4 {80*cgdfin}
Cpmg4h4 g4 h4 {80*cgdfin}
Cpgb5 b5 vss {40*cgfin + 2*cgnet}
Cpgbn5 bn5 vss {160*cgfin + 2*cgnet}
Cpgg5 g5 vss {160*cgfin + 2*cgnet}
Cpdbn5 bn5 vss {40*cdfin + 2*cdnet}
Cpdg5 g5 vss {160*cdfin + 2*cdnet}
Cpdh5 h5 vss {160*cdfin + 2*cdnet}
Cpmb5bn5 b5 bn5 {40*cgdfin}
Cpmbn5g5 bn5 g5 {160*cgdfin}
Cpmg5h5 g5 h5 {160*cgdfin}
Cpgb6 b6 vss {80*cgfin + 2*cgnet}
Cpgbn6 bn6 vss {320*cgfin + 2*cgnet}
Cpgg6 g6 vss {320*cgfin + 2*cgnet}
Cpdbn6 bn6 vss {80*cdfin + 2*cdnet}
Cpdg6 g6 vss {320*cdfin + 2*cdnet}
Cpdh6 h6 vss {320*cdfin + 2*cdnet}
Cpmb6bn6 b6 bn6 {80*cgdfin}
Cpmbn6g6 bn6 g6 {320*cgdfin}
Cpmg6h6 g6 h6 {320*cgdfin}
.ends band_driver
