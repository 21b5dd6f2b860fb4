* kolmad band bank
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt band_bank node b0 b1 b2 b3 b4 b5 b6 vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f

* An off bit still loads the node through its bottom plate, so a bit switches
* C^2/(C + Cbottom). Cbottom is the 0.15 fF local wire, the plate's own 4% of C
* (doc/floorplan.md) and the switch's parasitics. Each C is sized so that
* its switched part is 2^k times 2.21 fF with the local wire at 1.5 times its
* value, which keeps every carry step within 10% of the mean at both 1x and 2x
* wires (0.91 to 1.09 and 0.93 to 1.07 of it). 2.21 fF a step puts band 127 at
* about 1.87 GHz at ff.
*
* Switches have 5 fins a 2.5 fF, for 7 ps with the capacitor at tt, except that
* the three largest bits, which are on only at the slower bands, take fewer fins
* for 10 to 13 ps. Every fin of switch adds about 0.016 fF to the off-state load
* of the node at band 0, which sets range_high at ss.

* bit 0
* code inverters and the switch's gate driver, which grow with the switch
Nb0n bn0 b0 vss vss nmos_lvt l=20n nfin=1
Nb0p bn0 b0 vdd vdd pmos_lvt l=20n nfin=1
Ng0n g0 bn0 vss vss nmos_lvt l=20n nfin=1
Ng0p g0 bn0 vdd vdd pmos_lvt l=20n nfin=1
Cb0 node x0 {2.623f*cspread}
Nsw0 x0 g0 vss vss nmos_lvt l=20n nfin=3
Cwb0 bn0 vss {0.15f*wirescale*cspread}
Cwg0 g0 vss {0.15f*wirescale*cspread}
Cwx0 x0 vss {0.15f*wirescale*cspread}
Cplx0 x0 vss {0.04*2.623f*wirescale*cspread}

* bit 1
Nb1n bn1 b1 vss vss nmos_lvt l=20n nfin=1
Nb1p bn1 b1 vdd vdd pmos_lvt l=20n nfin=1
Ng1n g1 bn1 vss vss nmos_lvt l=20n nfin=1
Ng1p g1 bn1 vdd vdd pmos_lvt l=20n nfin=1
Cb1 node x1 {5.055f*cspread}
Nsw1 x1 g1 vss vss nmos_lvt l=20n nfin=5
Cwb1 bn1 vss {0.15f*wirescale*cspread}
Cwg1 g1 vss {0.15f*wirescale*cspread}
Cwx1 x1 vss {0.15f*wirescale*cspread}
Cplx1 x1 vss {0.04*5.055f*wirescale*cspread}

* bit 2
Nb2n bn2 b2 vss vss nmos_lvt l=20n nfin=1
Nb2p bn2 b2 vdd vdd pmos_lvt l=20n nfin=1
Ng2n g2 bn2 vss vss nmos_lvt l=20n nfin=2
Ng2p g2 bn2 vdd vdd pmos_lvt l=20n nfin=2
Cb2 node x2 {9.875f*cspread}
Nsw2 x2 g2 vss vss nmos_lvt l=20n nfin=10
Cwb2 bn2 vss {0.15f*wirescale*cspread}
Cwg2 g2 vss {0.15f*wirescale*cspread}
Cwx2 x2 vss {0.15f*wirescale*cspread}
Cplx2 x2 vss {0.04*9.875f*wirescale*cspread}

* bit 3
Nb3n bn3 b3 vss vss nmos_lvt l=20n nfin=1
Nb3p bn3 b3 vdd vdd pmos_lvt l=20n nfin=1
Ng3n g3 bn3 vss vss nmos_lvt l=20n nfin=4
Ng3p g3 bn3 vdd vdd pmos_lvt l=20n nfin=4
Cb3 node x3 {19.54f*cspread}
Nsw3 x3 g3 vss vss nmos_lvt l=20n nfin=19
Cwb3 bn3 vss {0.15f*wirescale*cspread}
Cwg3 g3 vss {0.15f*wirescale*cspread}
Cwx3 x3 vss {0.15f*wirescale*cspread}
Cplx3 x3 vss {0.04*19.54f*wirescale*cspread}

* bit 4
Nb4n bn4 b4 vss vss nmos_lvt l=20n nfin=2
Nb4p bn4 b4 vdd vdd pmos_lvt l=20n nfin=2
Ng4n g4 bn4 vss vss nmos_lvt l=20n nfin=8
Ng4p g4 bn4 vdd vdd pmos_lvt l=20n nfin=8
Cb4 node x4 {38.85f*cspread}
Nsw4 x4 g4 vss vss nmos_lvt l=20n nfin=38
Cwb4 bn4 vss {0.15f*wirescale*cspread}
Cwg4 g4 vss {0.15f*wirescale*cspread}
Cwx4 x4 vss {0.15f*wirescale*cspread}
Cplx4 x4 vss {0.04*38.85f*wirescale*cspread}

* bit 5
Nb5n bn5 b5 vss vss nmos_lvt l=20n nfin=4
Nb5p bn5 b5 vdd vdd pmos_lvt l=20n nfin=4
Ng5n g5 bn5 vss vss nmos_lvt l=20n nfin=16
Ng5p g5 bn5 vdd vdd pmos_lvt l=20n nfin=16
Cb5 node x5 {77.48f*cspread}
Nsw5 x5 g5 vss vss nmos_lvt l=20n nfin=76
Cwb5 bn5 vss {0.15f*wirescale*cspread}
Cwg5 g5 vss {0.15f*wirescale*cspread}
Cwx5 x5 vss {0.15f*wirescale*cspread}
Cplx5 x5 vss {0.04*77.48f*wirescale*cspread}

* bit 6
Nb6n bn6 b6 vss vss nmos_lvt l=20n nfin=8
Nb6p bn6 b6 vdd vdd pmos_lvt l=20n nfin=8
Ng6n g6 bn6 vss vss nmos_lvt l=20n nfin=32
Ng6p g6 bn6 vdd vdd pmos_lvt l=20n nfin=32
Cb6 node x6 {154.7f*cspread}
Nsw6 x6 g6 vss vss nmos_lvt l=20n nfin=151
Cwb6 bn6 vss {0.15f*wirescale*cspread}
Cwg6 g6 vss {0.15f*wirescale*cspread}
Cwx6 x6 vss {0.15f*wirescale*cspread}
Cplx6 x6 vss {0.04*154.7f*wirescale*cspread}

* device parasitics
Cpgb0 b0 vss {2*cgfin + 2*cgnet}
Cpgbn0 bn0 vss {2*cgfin + 2*cgnet}
Cpgg0 g0 vss {3*cgfin + cgnet}
Cpgb1 b1 vss {2*cgfin + 2*cgnet}
Cpgbn1 bn1 vss {2*cgfin + 2*cgnet}
Cpgg1 g1 vss {5*cgfin + cgnet}
Cpgb2 b2 vss {2*cgfin + 2*cgnet}
Cpgbn2 bn2 vss {4*cgfin + 2*cgnet}
Cpgg2 g2 vss {10*cgfin + cgnet}
Cpgb3 b3 vss {2*cgfin + 2*cgnet}
Cpgbn3 bn3 vss {8*cgfin + 2*cgnet}
Cpgg3 g3 vss {19*cgfin + cgnet}
Cpgb4 b4 vss {4*cgfin + 2*cgnet}
Cpgbn4 bn4 vss {16*cgfin + 2*cgnet}
Cpgg4 g4 vss {38*cgfin + cgnet}
Cpgb5 b5 vss {8*cgfin + 2*cgnet}
Cpgbn5 bn5 vss {32*cgfin + 2*cgnet}
Cpgg5 g5 vss {76*cgfin + cgnet}
Cpgb6 b6 vss {16*cgfin + 2*cgnet}
Cpgbn6 bn6 vss {64*cgfin + 2*cgnet}
Cpgg6 g6 vss {151*cgfin + cgnet}
Cpdbn0 bn0 vss {2*cdfin + 2*cdnet}
Cpdg0 g0 vss {2*cdfin + 2*cdnet}
Cpdx0 x0 vss {3*cdfin + cdnet}
Cpdbn1 bn1 vss {2*cdfin + 2*cdnet}
Cpdg1 g1 vss {2*cdfin + 2*cdnet}
Cpdx1 x1 vss {5*cdfin + cdnet}
Cpdbn2 bn2 vss {2*cdfin + 2*cdnet}
Cpdg2 g2 vss {4*cdfin + 2*cdnet}
Cpdx2 x2 vss {10*cdfin + cdnet}
Cpdbn3 bn3 vss {2*cdfin + 2*cdnet}
Cpdg3 g3 vss {8*cdfin + 2*cdnet}
Cpdx3 x3 vss {19*cdfin + cdnet}
Cpdbn4 bn4 vss {4*cdfin + 2*cdnet}
Cpdg4 g4 vss {16*cdfin + 2*cdnet}
Cpdx4 x4 vss {38*cdfin + cdnet}
Cpdbn5 bn5 vss {8*cdfin + 2*cdnet}
Cpdg5 g5 vss {32*cdfin + 2*cdnet}
Cpdx5 x5 vss {76*cdfin + cdnet}
Cpdbn6 bn6 vss {16*cdfin + 2*cdnet}
Cpdg6 g6 vss {64*cdfin + 2*cdnet}
Cpdx6 x6 vss {151*cdfin + cdnet}
Cpmb0bn0 b0 bn0 {2*cgdfin}
Cpmbn0g0 bn0 g0 {2*cgdfin}
Cpmg0x0 g0 x0 {3*cgdfin}
Cpmb1bn1 b1 bn1 {2*cgdfin}
Cpmbn1g1 bn1 g1 {2*cgdfin}
Cpmg1x1 g1 x1 {5*cgdfin}
Cpmb2bn2 b2 bn2 {2*cgdfin}
Cpmbn2g2 bn2 g2 {4*cgdfin}
Cpmg2x2 g2 x2 {10*cgdfin}
Cpmb3bn3 b3 bn3 {2*cgdfin}
Cpmbn3g3 bn3 g3 {8*cgdfin}
Cpmg3x3 g3 x3 {19*cgdfin}
Cpmb4bn4 b4 bn4 {4*cgdfin}
Cpmbn4g4 bn4 g4 {16*cgdfin}
Cpmg4x4 g4 x4 {38*cgdfin}
Cpmb5bn5 b5 bn5 {8*cgdfin}
Cpmbn5g5 bn5 g5 {32*cgdfin}
Cpmg5x5 g5 x5 {76*cgdfin}
Cpmb6bn6 b6 bn6 {16*cgdfin}
Cpmbn6g6 bn6 g6 {64*cgdfin}
Cpmg6x6 g6 x6 {151*cgdfin}
.ends band_bank
