* kolmad band bank
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt band_bank node g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f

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

* gk and hk come from band_driver at the head of the code channel.

* bit 0
Nsn0 node g0 x0 vss nmos_lvt l=20n nfin=3
Nsp0 node h0 x0 vdd pmos_lvt l=20n nfin=3
Cb0 x0 vss {1.5f*cspread}
Cplx0 x0 vss {0.04*1.5f*wirescale*cspread}
Cwg0 g0 vss {0.15f*wirescale*cspread}
Cwh0 h0 vss {0.15f*wirescale*cspread}
Cwx0 x0 vss {0.15f*wirescale*cspread}

* bit 1
Nsn1 node g1 x1 vss nmos_lvt l=20n nfin=6
Nsp1 node h1 x1 vdd pmos_lvt l=20n nfin=6
Cb1 x1 vss {3.255f*cspread}
Cplx1 x1 vss {0.04*3.255f*wirescale*cspread}
Cwg1 g1 vss {0.15f*wirescale*cspread}
Cwh1 h1 vss {0.15f*wirescale*cspread}
Cwx1 x1 vss {0.15f*wirescale*cspread}

* bit 2
Nsn2 node g2 x2 vss nmos_lvt l=20n nfin=12
Nsp2 node h2 x2 vdd pmos_lvt l=20n nfin=12
Cb2 x2 vss {6.764f*cspread}
Cplx2 x2 vss {0.04*6.764f*wirescale*cspread}
Cwg2 g2 vss {0.15f*wirescale*cspread}
Cwh2 h2 vss {0.15f*wirescale*cspread}
Cwx2 x2 vss {0.15f*wirescale*cspread}

* bit 3
Nsn3 node g3 x3 vss nmos_lvt l=20n nfin=24
Nsp3 node h3 x3 vdd pmos_lvt l=20n nfin=24
Cb3 x3 vss {13.78f*cspread}
Cplx3 x3 vss {0.04*13.78f*wirescale*cspread}
Cwg3 g3 vss {0.15f*wirescale*cspread}
Cwh3 h3 vss {0.15f*wirescale*cspread}
Cwx3 x3 vss {0.15f*wirescale*cspread}

* bit 4
Nsn4 node g4 x4 vss nmos_lvt l=20n nfin=48
Nsp4 node h4 x4 vdd pmos_lvt l=20n nfin=48
Cb4 x4 vss {27.82f*cspread}
Cplx4 x4 vss {0.04*27.82f*wirescale*cspread}
Cwg4 g4 vss {0.15f*wirescale*cspread}
Cwh4 h4 vss {0.15f*wirescale*cspread}
Cwx4 x4 vss {0.15f*wirescale*cspread}

* bit 5
Nsn5 node g5 x5 vss nmos_lvt l=20n nfin=96
Nsp5 node h5 x5 vdd pmos_lvt l=20n nfin=96
Cb5 x5 vss {55.9f*cspread}
Cplx5 x5 vss {0.04*55.9f*wirescale*cspread}
Cwg5 g5 vss {0.15f*wirescale*cspread}
Cwh5 h5 vss {0.15f*wirescale*cspread}
Cwx5 x5 vss {0.15f*wirescale*cspread}

* bit 6
Nsn6 node g6 x6 vss nmos_lvt l=20n nfin=192
Nsp6 node h6 x6 vdd pmos_lvt l=20n nfin=192
Cb6 x6 vss {112f*cspread}
Cplx6 x6 vss {0.04*112f*wirescale*cspread}
Cwg6 g6 vss {0.15f*wirescale*cspread}
Cwh6 h6 vss {0.15f*wirescale*cspread}
Cwx6 x6 vss {0.15f*wirescale*cspread}

* device parasitics
Cpgg0 g0 vss {3*cgfin + cgnet}
Cpgh0 h0 vss {3*cgfin + cgnet}
Cpgg1 g1 vss {6*cgfin + cgnet}
Cpgh1 h1 vss {6*cgfin + cgnet}
Cpgg2 g2 vss {12*cgfin + cgnet}
Cpgh2 h2 vss {12*cgfin + cgnet}
Cpgg3 g3 vss {24*cgfin + cgnet}
Cpgh3 h3 vss {24*cgfin + cgnet}
Cpgg4 g4 vss {48*cgfin + cgnet}
Cpgh4 h4 vss {48*cgfin + cgnet}
Cpgg5 g5 vss {96*cgfin + cgnet}
Cpgh5 h5 vss {96*cgfin + cgnet}
Cpgg6 g6 vss {192*cgfin + cgnet}
Cpgh6 h6 vss {192*cgfin + cgnet}
Cpdx0 x0 vss {6*cdfin + 2*cdnet}
Cpdn0 node vss {6*cdfin + 2*cdnet}
Cpdx1 x1 vss {12*cdfin + 2*cdnet}
Cpdn1 node vss {12*cdfin + 2*cdnet}
Cpdx2 x2 vss {24*cdfin + 2*cdnet}
Cpdn2 node vss {24*cdfin + 2*cdnet}
Cpdx3 x3 vss {48*cdfin + 2*cdnet}
Cpdn3 node vss {48*cdfin + 2*cdnet}
Cpdx4 x4 vss {96*cdfin + 2*cdnet}
Cpdn4 node vss {96*cdfin + 2*cdnet}
Cpdx5 x5 vss {192*cdfin + 2*cdnet}
Cpdn5 node vss {192*cdfin + 2*cdnet}
Cpdx6 x6 vss {384*cdfin + 2*cdnet}
Cpdn6 node vss {384*cdfin + 2*cdnet}
Cpmg0x0 g0 x0 {3*cgdfin}
Cpmg0n0 g0 node {3*cgdfin}
Cpmh0x0 h0 x0 {3*cgdfin}
Cpmh0n0 h0 node {3*cgdfin}
Cpmg1x1 g1 x1 {6*cgdfin}
Cpmg1n1 g1 node {6*cgdfin}
Cpmh1x1 h1 x1 {6*cgdfin}
Cpmh1n1 h1 node {6*cgdfin}
Cpmg2x2 g2 x2 {12*cgdfin}
Cpmg2n2 g2 node {12*cgdfin}
Cpmh2x2 h2 x2 {12*cgdfin}
Cpmh2n2 h2 node {12*cgdfin}
Cpmg3x3 g3 x3 {24*cgdfin}
Cpmg3n3 g3 node {24*cgdfin}
Cpmh3x3 h3 x3 {24*cgdfin}
Cpmh3n3 h3 node {24*cgdfin}
Cpmg4x4 g4 x4 {48*cgdfin}
Cpmg4n4 g4 node {48*cgdfin}
Cpmh4x4 h4 x4 {48*cgdfin}
Cpmh4n4 h4 node {48*cgdfin}
Cpmg5x5 g5 x5 {96*cgdfin}
Cpmg5n5 g5 node {96*cgdfin}
Cpmh5x5 h5 x5 {96*cgdfin}
Cpmh5n5 h5 node {96*cgdfin}
Cpmg6x6 g6 x6 {192*cgdfin}
Cpmg6n6 g6 node {192*cgdfin}
Cpmh6x6 h6 x6 {192*cgdfin}
Cpmh6n6 h6 node {192*cgdfin}
.ends band_bank
