* kolmad band bank
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt band_bank node b0 b1 b2 b3 b4 b5 b6 vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f

* Each capacitor has one plate on vss and is switched onto the node by a transmission
* gate, so an off bit shows the node only the gate's drain side (about 0.026 fF a fin)
* and neither plate's 4% to ground (doc/floorplan.md). With the plates' share on the
* node, as in a bottom-plate switch, band 0 ran at 2.56 GHz at ss with doubled wires.
* The x plate's own 4% adds to C when the bit is on. Each C is sized so that its
* switched part (C with that 4%, its 0.15 fF wire and the gate's net terms, wires at
* 1.5 times their value) is 2^k times the LSB, and the gate fins are 3 a step of
* 1.5 fF, so every bit has the same RC. Fewer fins hid more of each bit at the fast
* bands (band step spread 1.88 at ss with 2 fins); more slowed band 0 at ss_w2.
* 1.5 fF a step puts band 127 fine 63 near 1.95 GHz at ff.

* bit 0
* code inverters and the gate drivers, which grow with the gate
Nb0n bn0 b0 vss vss nmos_lvt l=20n nfin=1
Nb0p bn0 b0 vdd vdd pmos_lvt l=20n nfin=1
Ng0n g0 bn0 vss vss nmos_lvt l=20n nfin=1
Ng0p g0 bn0 vdd vdd pmos_lvt l=20n nfin=1
Nh0n h0 g0 vss vss nmos_lvt l=20n nfin=1
Nh0p h0 g0 vdd vdd pmos_lvt l=20n nfin=1
Nsn0 node g0 x0 vss nmos_lvt l=20n nfin=3
Nsp0 node h0 x0 vdd pmos_lvt l=20n nfin=3
Cb0 x0 vss {1.5f*cspread}
Cplx0 x0 vss {0.04*1.5f*wirescale*cspread}
Cwb0 bn0 vss {0.15f*wirescale*cspread}
Cwg0 g0 vss {0.15f*wirescale*cspread}
Cwh0 h0 vss {0.15f*wirescale*cspread}
Cwx0 x0 vss {0.15f*wirescale*cspread}

* bit 1
Nb1n bn1 b1 vss vss nmos_lvt l=20n nfin=1
Nb1p bn1 b1 vdd vdd pmos_lvt l=20n nfin=1
Ng1n g1 bn1 vss vss nmos_lvt l=20n nfin=1
Ng1p g1 bn1 vdd vdd pmos_lvt l=20n nfin=1
Nh1n h1 g1 vss vss nmos_lvt l=20n nfin=1
Nh1p h1 g1 vdd vdd pmos_lvt l=20n nfin=1
Nsn1 node g1 x1 vss nmos_lvt l=20n nfin=6
Nsp1 node h1 x1 vdd pmos_lvt l=20n nfin=6
Cb1 x1 vss {3.255f*cspread}
Cplx1 x1 vss {0.04*3.255f*wirescale*cspread}
Cwb1 bn1 vss {0.15f*wirescale*cspread}
Cwg1 g1 vss {0.15f*wirescale*cspread}
Cwh1 h1 vss {0.15f*wirescale*cspread}
Cwx1 x1 vss {0.15f*wirescale*cspread}

* bit 2
Nb2n bn2 b2 vss vss nmos_lvt l=20n nfin=1
Nb2p bn2 b2 vdd vdd pmos_lvt l=20n nfin=1
Ng2n g2 bn2 vss vss nmos_lvt l=20n nfin=2
Ng2p g2 bn2 vdd vdd pmos_lvt l=20n nfin=2
Nh2n h2 g2 vss vss nmos_lvt l=20n nfin=2
Nh2p h2 g2 vdd vdd pmos_lvt l=20n nfin=2
Nsn2 node g2 x2 vss nmos_lvt l=20n nfin=12
Nsp2 node h2 x2 vdd pmos_lvt l=20n nfin=12
Cb2 x2 vss {6.764f*cspread}
Cplx2 x2 vss {0.04*6.764f*wirescale*cspread}
Cwb2 bn2 vss {0.15f*wirescale*cspread}
Cwg2 g2 vss {0.15f*wirescale*cspread}
Cwh2 h2 vss {0.15f*wirescale*cspread}
Cwx2 x2 vss {0.15f*wirescale*cspread}

* bit 3
Nb3n bn3 b3 vss vss nmos_lvt l=20n nfin=1
Nb3p bn3 b3 vdd vdd pmos_lvt l=20n nfin=1
Ng3n g3 bn3 vss vss nmos_lvt l=20n nfin=4
Ng3p g3 bn3 vdd vdd pmos_lvt l=20n nfin=4
Nh3n h3 g3 vss vss nmos_lvt l=20n nfin=4
Nh3p h3 g3 vdd vdd pmos_lvt l=20n nfin=4
Nsn3 node g3 x3 vss nmos_lvt l=20n nfin=24
Nsp3 node h3 x3 vdd pmos_lvt l=20n nfin=24
Cb3 x3 vss {13.78f*cspread}
Cplx3 x3 vss {0.04*13.78f*wirescale*cspread}
Cwb3 bn3 vss {0.15f*wirescale*cspread}
Cwg3 g3 vss {0.15f*wirescale*cspread}
Cwh3 h3 vss {0.15f*wirescale*cspread}
Cwx3 x3 vss {0.15f*wirescale*cspread}

* bit 4
Nb4n bn4 b4 vss vss nmos_lvt l=20n nfin=2
Nb4p bn4 b4 vdd vdd pmos_lvt l=20n nfin=2
Ng4n g4 bn4 vss vss nmos_lvt l=20n nfin=8
Ng4p g4 bn4 vdd vdd pmos_lvt l=20n nfin=8
Nh4n h4 g4 vss vss nmos_lvt l=20n nfin=8
Nh4p h4 g4 vdd vdd pmos_lvt l=20n nfin=8
Nsn4 node g4 x4 vss nmos_lvt l=20n nfin=48
Nsp4 node h4 x4 vdd pmos_lvt l=20n nfin=48
Cb4 x4 vss {27.82f*cspread}
Cplx4 x4 vss {0.04*27.82f*wirescale*cspread}
Cwb4 bn4 vss {0.15f*wirescale*cspread}
Cwg4 g4 vss {0.15f*wirescale*cspread}
Cwh4 h4 vss {0.15f*wirescale*cspread}
Cwx4 x4 vss {0.15f*wirescale*cspread}

* bit 5
Nb5n bn5 b5 vss vss nmos_lvt l=20n nfin=4
Nb5p bn5 b5 vdd vdd pmos_lvt l=20n nfin=4
Ng5n g5 bn5 vss vss nmos_lvt l=20n nfin=16
Ng5p g5 bn5 vdd vdd pmos_lvt l=20n nfin=16
Nh5n h5 g5 vss vss nmos_lvt l=20n nfin=16
Nh5p h5 g5 vdd vdd pmos_lvt l=20n nfin=16
Nsn5 node g5 x5 vss nmos_lvt l=20n nfin=96
Nsp5 node h5 x5 vdd pmos_lvt l=20n nfin=96
Cb5 x5 vss {55.9f*cspread}
Cplx5 x5 vss {0.04*55.9f*wirescale*cspread}
Cwb5 bn5 vss {0.15f*wirescale*cspread}
Cwg5 g5 vss {0.15f*wirescale*cspread}
Cwh5 h5 vss {0.15f*wirescale*cspread}
Cwx5 x5 vss {0.15f*wirescale*cspread}

* bit 6
Nb6n bn6 b6 vss vss nmos_lvt l=20n nfin=8
Nb6p bn6 b6 vdd vdd pmos_lvt l=20n nfin=8
Ng6n g6 bn6 vss vss nmos_lvt l=20n nfin=32
Ng6p g6 bn6 vdd vdd pmos_lvt l=20n nfin=32
Nh6n h6 g6 vss vss nmos_lvt l=20n nfin=32
Nh6p h6 g6 vdd vdd pmos_lvt l=20n nfin=32
Nsn6 node g6 x6 vss nmos_lvt l=20n nfin=192
Nsp6 node h6 x6 vdd pmos_lvt l=20n nfin=192
Cb6 x6 vss {112f*cspread}
Cplx6 x6 vss {0.04*112f*wirescale*cspread}
Cwb6 bn6 vss {0.15f*wirescale*cspread}
Cwg6 g6 vss {0.15f*wirescale*cspread}
Cwh6 h6 vss {0.15f*wirescale*cspread}
Cwx6 x6 vss {0.15f*wirescale*cspread}

* device parasitics
Cpgb0 b0 vss {2*cgfin + 2*cgnet}
Cpgbn0 bn0 vss {2*cgfin + 2*cgnet}
Cpgg0 g0 vss {5*cgfin + 2*cgnet}
Cpgh0 h0 vss {3*cgfin + cgnet}
Cpgb1 b1 vss {2*cgfin + 2*cgnet}
Cpgbn1 bn1 vss {2*cgfin + 2*cgnet}
Cpgg1 g1 vss {8*cgfin + 2*cgnet}
Cpgh1 h1 vss {6*cgfin + cgnet}
Cpgb2 b2 vss {2*cgfin + 2*cgnet}
Cpgbn2 bn2 vss {4*cgfin + 2*cgnet}
Cpgg2 g2 vss {16*cgfin + 2*cgnet}
Cpgh2 h2 vss {12*cgfin + cgnet}
Cpgb3 b3 vss {2*cgfin + 2*cgnet}
Cpgbn3 bn3 vss {8*cgfin + 2*cgnet}
Cpgg3 g3 vss {32*cgfin + 2*cgnet}
Cpgh3 h3 vss {24*cgfin + cgnet}
Cpgb4 b4 vss {4*cgfin + 2*cgnet}
Cpgbn4 bn4 vss {16*cgfin + 2*cgnet}
Cpgg4 g4 vss {64*cgfin + 2*cgnet}
Cpgh4 h4 vss {48*cgfin + cgnet}
Cpgb5 b5 vss {8*cgfin + 2*cgnet}
Cpgbn5 bn5 vss {32*cgfin + 2*cgnet}
Cpgg5 g5 vss {128*cgfin + 2*cgnet}
Cpgh5 h5 vss {96*cgfin + cgnet}
Cpgb6 b6 vss {16*cgfin + 2*cgnet}
Cpgbn6 bn6 vss {64*cgfin + 2*cgnet}
Cpgg6 g6 vss {256*cgfin + 2*cgnet}
Cpgh6 h6 vss {192*cgfin + cgnet}
Cpdbn0 bn0 vss {2*cdfin + 2*cdnet}
Cpdg0 g0 vss {2*cdfin + 2*cdnet}
Cpdh0 h0 vss {2*cdfin + 2*cdnet}
Cpdx0 x0 vss {6*cdfin + 2*cdnet}
Cpdn0 node vss {6*cdfin + 2*cdnet}
Cpdbn1 bn1 vss {2*cdfin + 2*cdnet}
Cpdg1 g1 vss {2*cdfin + 2*cdnet}
Cpdh1 h1 vss {2*cdfin + 2*cdnet}
Cpdx1 x1 vss {12*cdfin + 2*cdnet}
Cpdn1 node vss {12*cdfin + 2*cdnet}
Cpdbn2 bn2 vss {2*cdfin + 2*cdnet}
Cpdg2 g2 vss {4*cdfin + 2*cdnet}
Cpdh2 h2 vss {4*cdfin + 2*cdnet}
Cpdx2 x2 vss {24*cdfin + 2*cdnet}
Cpdn2 node vss {24*cdfin + 2*cdnet}
Cpdbn3 bn3 vss {2*cdfin + 2*cdnet}
Cpdg3 g3 vss {8*cdfin + 2*cdnet}
Cpdh3 h3 vss {8*cdfin + 2*cdnet}
Cpdx3 x3 vss {48*cdfin + 2*cdnet}
Cpdn3 node vss {48*cdfin + 2*cdnet}
Cpdbn4 bn4 vss {4*cdfin + 2*cdnet}
Cpdg4 g4 vss {16*cdfin + 2*cdnet}
Cpdh4 h4 vss {16*cdfin + 2*cdnet}
Cpdx4 x4 vss {96*cdfin + 2*cdnet}
Cpdn4 node vss {96*cdfin + 2*cdnet}
Cpdbn5 bn5 vss {8*cdfin + 2*cdnet}
Cpdg5 g5 vss {32*cdfin + 2*cdnet}
Cpdh5 h5 vss {32*cdfin + 2*cdnet}
Cpdx5 x5 vss {192*cdfin + 2*cdnet}
Cpdn5 node vss {192*cdfin + 2*cdnet}
Cpdbn6 bn6 vss {16*cdfin + 2*cdnet}
Cpdg6 g6 vss {64*cdfin + 2*cdnet}
Cpdh6 h6 vss {64*cdfin + 2*cdnet}
Cpdx6 x6 vss {384*cdfin + 2*cdnet}
Cpdn6 node vss {384*cdfin + 2*cdnet}
Cpmb0bn0 b0 bn0 {2*cgdfin}
Cpmbn0g0 bn0 g0 {2*cgdfin}
Cpmg0h0 g0 h0 {2*cgdfin}
Cpmg0x0 g0 x0 {3*cgdfin}
Cpmg0n0 g0 node {3*cgdfin}
Cpmh0x0 h0 x0 {3*cgdfin}
Cpmh0n0 h0 node {3*cgdfin}
Cpmb1bn1 b1 bn1 {2*cgdfin}
Cpmbn1g1 bn1 g1 {2*cgdfin}
Cpmg1h1 g1 h1 {2*cgdfin}
Cpmg1x1 g1 x1 {6*cgdfin}
Cpmg1n1 g1 node {6*cgdfin}
Cpmh1x1 h1 x1 {6*cgdfin}
Cpmh1n1 h1 node {6*cgdfin}
Cpmb2bn2 b2 bn2 {2*cgdfin}
Cpmbn2g2 bn2 g2 {4*cgdfin}
Cpmg2h2 g2 h2 {4*cgdfin}
Cpmg2x2 g2 x2 {12*cgdfin}
Cpmg2n2 g2 node {12*cgdfin}
Cpmh2x2 h2 x2 {12*cgdfin}
Cpmh2n2 h2 node {12*cgdfin}
Cpmb3bn3 b3 bn3 {2*cgdfin}
Cpmbn3g3 bn3 g3 {8*cgdfin}
Cpmg3h3 g3 h3 {8*cgdfin}
Cpmg3x3 g3 x3 {24*cgdfin}
Cpmg3n3 g3 node {24*cgdfin}
Cpmh3x3 h3 x3 {24*cgdfin}
Cpmh3n3 h3 node {24*cgdfin}
Cpmb4bn4 b4 bn4 {4*cgdfin}
Cpmbn4g4 bn4 g4 {16*cgdfin}
Cpmg4h4 g4 h4 {16*cgdfin}
Cpmg4x4 g4 x4 {48*cgdfin}
Cpmg4n4 g4 node {48*cgdfin}
Cpmh4x4 h4 x4 {48*cgdfin}
Cpmh4n4 h4 node {48*cgdfin}
Cpmb5bn5 b5 bn5 {8*cgdfin}
Cpmbn5g5 bn5 g5 {32*cgdfin}
Cpmg5h5 g5 h5 {32*cgdfin}
Cpmg5x5 g5 x5 {96*cgdfin}
Cpmg5n5 g5 node {96*cgdfin}
Cpmh5x5 h5 x5 {96*cgdfin}
Cpmh5n5 h5 node {96*cgdfin}
Cpmb6bn6 b6 bn6 {16*cgdfin}
Cpmbn6g6 bn6 g6 {64*cgdfin}
Cpmg6h6 g6 h6 {64*cgdfin}
Cpmg6x6 g6 x6 {192*cgdfin}
Cpmg6n6 g6 node {192*cgdfin}
Cpmh6x6 h6 x6 {192*cgdfin}
Cpmh6n6 h6 node {192*cgdfin}
.ends band_bank
