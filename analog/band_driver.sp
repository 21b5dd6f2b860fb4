* kolmad band code driver
.subckt band_driver b0 b1 b2 b3 b4 b5 b6 g0 g1 g2 g3 g4 g5 g6 vdd vss
* One driver a bit at the head of the line for its five band banks: gk follows
* bk through two inverters and holds the gates of the bottom-plate switches of
* bit k in all five banks. Each inverter has five times the fins that a bank's
* own driver had, so each switch gate sees the same drive as before, and gk
* carries the five banks' 0.15 fF of wire. The five ring nodes swing in five
* phases, so their kicks through the switches' gate overlap partly cancel on
* the shared line. With fine_driver, one set for the five banks leaves the line
* 160 devices fewer to lay out and to simulate (doc/failures.md).

* bit 0: 2-fin switches in five banks, 10 fins of gate on g0.
* 5 fins on g0 (five times 1) and 5 fins into them (five times 1),
* the driver each bank had: the gate holds still while the bottom plates swing.
Nb0n bn0 b0 vss vss nmos_lvt l=20n nfin=5
Nb0p bn0 b0 vdd vdd pmos_lvt l=20n nfin=5
Ng0n g0 bn0 vss vss nmos_lvt l=20n nfin=5
Ng0p g0 bn0 vdd vdd pmos_lvt l=20n nfin=5
Cwb0 bn0 vss {0.15f*wirescale*cspread}
Cwg0 g0 vss {5*0.15f*wirescale*cspread}

* bit 1: 4-fin switches in five banks, 20 fins of gate on g1.
* 5 fins on g1 (five times 1) and 5 fins into them (five times 1),
* the driver each bank had: the gate holds still while the bottom plates swing.
Nb1n bn1 b1 vss vss nmos_lvt l=20n nfin=5
Nb1p bn1 b1 vdd vdd pmos_lvt l=20n nfin=5
Ng1n g1 bn1 vss vss nmos_lvt l=20n nfin=5
Ng1p g1 bn1 vdd vdd pmos_lvt l=20n nfin=5
Cwb1 bn1 vss {0.15f*wirescale*cspread}
Cwg1 g1 vss {5*0.15f*wirescale*cspread}

* bit 2: 8-fin switches in five banks, 40 fins of gate on g2.
* 5 fins on g2 (five times 1) and 5 fins into them (five times 1),
* the driver each bank had: the gate holds still while the bottom plates swing.
Nb2n bn2 b2 vss vss nmos_lvt l=20n nfin=5
Nb2p bn2 b2 vdd vdd pmos_lvt l=20n nfin=5
Ng2n g2 bn2 vss vss nmos_lvt l=20n nfin=5
Ng2p g2 bn2 vdd vdd pmos_lvt l=20n nfin=5
Cwb2 bn2 vss {0.15f*wirescale*cspread}
Cwg2 g2 vss {5*0.15f*wirescale*cspread}

* bit 3: 16-fin switches in five banks, 80 fins of gate on g3.
* 10 fins on g3 (five times 2) and 5 fins into them (five times 1),
* the driver each bank had: the gate holds still while the bottom plates swing.
Nb3n bn3 b3 vss vss nmos_lvt l=20n nfin=5
Nb3p bn3 b3 vdd vdd pmos_lvt l=20n nfin=5
Ng3n g3 bn3 vss vss nmos_lvt l=20n nfin=10
Ng3p g3 bn3 vdd vdd pmos_lvt l=20n nfin=10
Cwb3 bn3 vss {0.15f*wirescale*cspread}
Cwg3 g3 vss {5*0.15f*wirescale*cspread}

* bit 4: 32-fin switches in five banks, 160 fins of gate on g4.
* 20 fins on g4 (five times 4) and 5 fins into them (five times 1),
* the driver each bank had: the gate holds still while the bottom plates swing.
Nb4n bn4 b4 vss vss nmos_lvt l=20n nfin=5
Nb4p bn4 b4 vdd vdd pmos_lvt l=20n nfin=5
Ng4n g4 bn4 vss vss nmos_lvt l=20n nfin=20
Ng4p g4 bn4 vdd vdd pmos_lvt l=20n nfin=20
Cwb4 bn4 vss {0.15f*wirescale*cspread}
Cwg4 g4 vss {5*0.15f*wirescale*cspread}

* bit 5: 64-fin switches in five banks, 320 fins of gate on g5.
* 40 fins on g5 (five times 8) and 10 fins into them (five times 2),
* the driver each bank had: the gate holds still while the bottom plates swing.
Nb5n bn5 b5 vss vss nmos_lvt l=20n nfin=10
Nb5p bn5 b5 vdd vdd pmos_lvt l=20n nfin=10
Ng5n g5 bn5 vss vss nmos_lvt l=20n nfin=40
Ng5p g5 bn5 vdd vdd pmos_lvt l=20n nfin=40
Cwb5 bn5 vss {0.15f*wirescale*cspread}
Cwg5 g5 vss {5*0.15f*wirescale*cspread}

* bit 6: 128-fin switches in five banks, 640 fins of gate on g6.
* 80 fins on g6 (five times 16) and 20 fins into them (five times 4),
* the driver each bank had: the gate holds still while the bottom plates swing.
Nb6n bn6 b6 vss vss nmos_lvt l=20n nfin=20
Nb6p bn6 b6 vdd vdd pmos_lvt l=20n nfin=20
Ng6n g6 bn6 vss vss nmos_lvt l=20n nfin=80
Ng6p g6 bn6 vdd vdd pmos_lvt l=20n nfin=80
Cwb6 bn6 vss {0.15f*wirescale*cspread}
Cwg6 g6 vss {5*0.15f*wirescale*cspread}

.ends band_driver
