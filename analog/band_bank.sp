* kolmad band bank
.subckt band_bank node g0 g1 g2 g3 g4 g5 g6 vdd vss
* 1.04 fF a step puts band 127 at 1.89 GHz at ff. The step is then 14.3 ps
* at ss near band 64, 94% of the fine span there (doc/failures.md).
.param clsb=1.04f
* The switch gates gk come from band_driver at the head of the line, which
* drives all five banks.

* bit 0
* A bottom-plate switch of 2 fins a step (about 4 kohm at ss, 5 ps with 1.15 fF).
Cb0 node x0 {1*clsb*cspread}
Nsw0 x0 g0 vss vss nmos_lvt l=20n nfin=2
Cwx0 x0 vss {0.15f*wirescale*cspread}

* bit 1
Cb1 node x1 {2*clsb*cspread}
Nsw1 x1 g1 vss vss nmos_lvt l=20n nfin=4
Cwx1 x1 vss {0.15f*wirescale*cspread}

* bit 2
Cb2 node x2 {4*clsb*cspread}
Nsw2 x2 g2 vss vss nmos_lvt l=20n nfin=8
Cwx2 x2 vss {0.15f*wirescale*cspread}

* bit 3
Cb3 node x3 {8*clsb*cspread}
Nsw3 x3 g3 vss vss nmos_lvt l=20n nfin=16
Cwx3 x3 vss {0.15f*wirescale*cspread}

* bit 4
Cb4 node x4 {16*clsb*cspread}
Nsw4 x4 g4 vss vss nmos_lvt l=20n nfin=32
Cwx4 x4 vss {0.15f*wirescale*cspread}

* bit 5
Cb5 node x5 {32*clsb*cspread}
Nsw5 x5 g5 vss vss nmos_lvt l=20n nfin=64
Cwx5 x5 vss {0.15f*wirescale*cspread}

* bit 6
Cb6 node x6 {64*clsb*cspread}
Nsw6 x6 g6 vss vss nmos_lvt l=20n nfin=128
Cwx6 x6 vss {0.15f*wirescale*cspread}

.ends band_bank
